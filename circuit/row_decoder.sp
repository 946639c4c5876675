* ==============================================================================
* row_decoder.sp    predecoded 4-to-16 decoder with word-line drivers
* ==============================================================================

.subckt row_decoder a0 a1 a2 a3 wlenb rdenb
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vdd vss

* ------------------------------------------------------------------------------
* Low predecoder, a1 and a0
* ------------------------------------------------------------------------------
* Each output carries eight row NAND2 inputs, four word rows and four read
* rows. It settles while CLK is low, ahead of the enables.

.subckt predecode x0 x1 p0 p1 p2 p3 vdd vss

* input inverters
xi0n  x0b x0  vss vss sg13_hv_nmos w=0.3u l=0.6u  $ complement for two NAND2 inputs
xi0p  x0b x0  vdd vdd sg13_hv_pmos w=0.6u l=0.5u  $ complement for two NAND2 inputs
xi1n  x1b x1  vss vss sg13_hv_nmos w=0.3u l=0.6u  $ complement for two NAND2 inputs
xi1p  x1b x1  vdd vdd sg13_hv_pmos w=0.6u l=0.5u  $ complement for two NAND2 inputs

* p0 = !x1 & !x0
xg0n1 g0  x1b g0s vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xg0n2 g0s x0b vss vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xg0p1 g0  x1b vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ parallel pull-up
xg0p2 g0  x0b vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ parallel pull-up
xo0n  p0  g0  vss vss sg13_hv_nmos w=0.6u l=0.6u  $ eight NAND2 inputs plus wire, not timed
xo0p  p0  g0  vdd vdd sg13_hv_pmos w=1.2u l=0.5u  $ eight NAND2 inputs plus wire, not timed

* p1 = !x1 & x0
xg1n1 g1  x1b g1s vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xg1n2 g1s x0  vss vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xg1p1 g1  x1b vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ parallel pull-up
xg1p2 g1  x0  vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ parallel pull-up
xo1n  p1  g1  vss vss sg13_hv_nmos w=0.6u l=0.6u  $ eight NAND2 inputs plus wire, not timed
xo1p  p1  g1  vdd vdd sg13_hv_pmos w=1.2u l=0.5u  $ eight NAND2 inputs plus wire, not timed

* p2 = x1 & !x0
xg2n1 g2  x1  g2s vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xg2n2 g2s x0b vss vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xg2p1 g2  x1  vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ parallel pull-up
xg2p2 g2  x0b vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ parallel pull-up
xo2n  p2  g2  vss vss sg13_hv_nmos w=0.6u l=0.6u  $ eight NAND2 inputs plus wire, not timed
xo2p  p2  g2  vdd vdd sg13_hv_pmos w=1.2u l=0.5u  $ eight NAND2 inputs plus wire, not timed

* p3 = x1 & x0
xg3n1 g3  x1  g3s vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xg3n2 g3s x0  vss vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xg3p1 g3  x1  vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ parallel pull-up
xg3p2 g3  x0  vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ parallel pull-up
xo3n  p3  g3  vss vss sg13_hv_nmos w=0.6u l=0.6u  $ eight NAND2 inputs plus wire, not timed
xo3p  p3  g3  vdd vdd sg13_hv_pmos w=1.2u l=0.5u  $ eight NAND2 inputs plus wire, not timed

.ends predecode

* ------------------------------------------------------------------------------
* High predecoder, a3 and a2, with the enables
* ------------------------------------------------------------------------------
* The active-low enables join here rather than in every row, so WLEN and RDEN
* load four gates each instead of sixteen. A NOR2 takes the enable, so the
* path from the enable to a word line keeps the two stages it had through a
* row NAND3 and its driver.

.subckt enable_predecode x0 x1 wenb renb wp0 wp1 wp2 wp3 rp0 rp1 rp2 rp3 vdd vss

* input inverters
xi0n  x0b x0  vss vss sg13_hv_nmos w=0.3u l=0.6u  $ complement for two NAND2 inputs
xi0p  x0b x0  vdd vdd sg13_hv_pmos w=0.6u l=0.5u  $ complement for two NAND2 inputs
xi1n  x1b x1  vss vss sg13_hv_nmos w=0.3u l=0.6u  $ complement for two NAND2 inputs
xi1p  x1b x1  vdd vdd sg13_hv_pmos w=0.6u l=0.5u  $ complement for two NAND2 inputs

* decoded, active low
xg0n1 g0  x1b g0s vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xg0n2 g0s x0b vss vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xg0p1 g0  x1b vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ parallel pull-up
xg0p2 g0  x0b vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ parallel pull-up
xg1n1 g1  x1b g1s vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xg1n2 g1s x0  vss vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xg1p1 g1  x1b vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ parallel pull-up
xg1p2 g1  x0  vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ parallel pull-up
xg2n1 g2  x1  g2s vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xg2n2 g2s x0b vss vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xg2p1 g2  x1  vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ parallel pull-up
xg2p2 g2  x0b vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ parallel pull-up
xg3n1 g3  x1  g3s vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xg3n2 g3s x0  vss vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xg3p1 g3  x1  vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ parallel pull-up
xg3p2 g3  x0  vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ parallel pull-up

* write and read enables
xw0 g0 wenb wp0 vdd vss enable_nor
xw1 g1 wenb wp1 vdd vss enable_nor
xw2 g2 wenb wp2 vdd vss enable_nor
xw3 g3 wenb wp3 vdd vss enable_nor
xr0 g0 renb rp0 vdd vss enable_nor
xr1 g1 renb rp1 vdd vss enable_nor
xr2 g2 renb rp2 vdd vss enable_nor
xr3 g3 renb rp3 vdd vss enable_nor

.ends enable_predecode

* ------------------------------------------------------------------------------
* Enable gate, out = !(select_b | enable_b)
* ------------------------------------------------------------------------------
* The select input settles while CLK is low. The enable PMOS sits next to
* the output, so the stack node is precharged through the select device.

.subckt enable_nor selb enb out vdd vss
xp1   out  enb  np   vdd sg13_hv_pmos w=4u   l=0.5u  $ two-stack, four row NAND2s plus 20 fF wire
xp2   np   selb vdd  vdd sg13_hv_pmos w=4u   l=0.5u  $ two-stack
xn1   out  enb  vss  vss sg13_hv_nmos w=3u   l=0.6u  $ ends the row select, timed
xn2   out  selb vss  vss sg13_hv_nmos w=0.3u l=0.6u  $ not timed
.ends enable_nor

* ------------------------------------------------------------------------------
* One row: write word line and read word-line pair
* ------------------------------------------------------------------------------
* The enabled high predecode line sits next to the output in each NAND2,
* because it arrives last. The devices that end a write (the enable NOR's
* NMOS, the NAND2's whi PMOS and the driver's NMOS) are wider than in the
* replica's half-scale copy, so a data word line falls before the replica
* word line, which the bitline release waits for.

.subckt row lo whi rhi wwl rwl rwlb vdd vss

* write word line
xwn1  wg  whi  w1  vss sg13_hv_nmos w=1.5u l=0.6u  $ two-stack, WLEN to WWL path
xwn2  w1  lo   vss vss sg13_hv_nmos w=1.5u l=0.6u  $ two-stack
xwp1  wg  whi  vdd vdd sg13_hv_pmos w=3.5u l=0.5u  $ ends WWL, driver input about 30 fF
xwp2  wg  lo   vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ not timed, whi is low first
xwdn  wwl wg   vss vss sg13_hv_nmos w=5u   l=0.6u  $ WWL fall, the end of the write
xwdp  wwl wg   vdd vdd sg13_hv_pmos w=8u   l=0.5u  $ 16 M1 and M2 gates plus 30 fF, about 130 fF

* read word-line pair
xrn1  rg  rhi  r1  vss sg13_hv_nmos w=1.5u l=0.6u  $ two-stack
xrn2  r1  lo   vss vss sg13_hv_nmos w=1.5u l=0.6u  $ two-stack
xrp1  rg  rhi  vdd vdd sg13_hv_pmos w=0.6u l=0.5u  $ ends the read
xrp2  rg  lo   vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ not timed, rhi is low first
xrdn  rwl rg   vss vss sg13_hv_nmos w=1u   l=0.6u  $ ends the read, not timed
xrdp  rwl rg   vdd vdd sg13_hv_pmos w=6u   l=0.5u  $ 16 tap NMOS gates plus 30 fF, about 75 fF
xrsn  rs  rg   vss vss sg13_hv_nmos w=0.3u l=0.6u  $ small stage, RWLB one gate behind RWL
xrsp  rs  rg   vdd vdd sg13_hv_pmos w=1.5u l=0.5u  $ small stage, RWLB one gate behind RWL
xrbn  rwlb rs  vss vss sg13_hv_nmos w=3u   l=0.6u  $ 16 tap PMOS gates plus 30 fF, about 70 fF
xrbp  rwlb rs  vdd vdd sg13_hv_pmos w=2u   l=0.5u  $ RWLB rise ends the PMOS tap, not timed

.ends row

* ------------------------------------------------------------------------------
* Predecoders and rows
* ------------------------------------------------------------------------------

xplo  a0 a1 lo0 lo1 lo2 lo3 vdd vss predecode
xphi  a2 a3 wlenb rdenb whi0 whi1 whi2 whi3 rhi0 rhi1 rhi2 rhi3 vdd vss enable_predecode

* estimated predecode wires, each along the 16 rows
clo0  lo0  vss 20f
clo1  lo1  vss 20f
clo2  lo2  vss 20f
clo3  lo3  vss 20f
cwhi0 whi0 vss 20f
cwhi1 whi1 vss 20f
cwhi2 whi2 vss 20f
cwhi3 whi3 vss 20f
crhi0 rhi0 vss 20f
crhi1 rhi1 vss 20f
crhi2 rhi2 vss 20f
crhi3 rhi3 vss 20f

xr0   lo0 whi0 rhi0 wwl0  rwl0  rwlb0  vdd vss row
xr1   lo1 whi0 rhi0 wwl1  rwl1  rwlb1  vdd vss row
xr2   lo2 whi0 rhi0 wwl2  rwl2  rwlb2  vdd vss row
xr3   lo3 whi0 rhi0 wwl3  rwl3  rwlb3  vdd vss row
xr4   lo0 whi1 rhi1 wwl4  rwl4  rwlb4  vdd vss row
xr5   lo1 whi1 rhi1 wwl5  rwl5  rwlb5  vdd vss row
xr6   lo2 whi1 rhi1 wwl6  rwl6  rwlb6  vdd vss row
xr7   lo3 whi1 rhi1 wwl7  rwl7  rwlb7  vdd vss row
xr8   lo0 whi2 rhi2 wwl8  rwl8  rwlb8  vdd vss row
xr9   lo1 whi2 rhi2 wwl9  rwl9  rwlb9  vdd vss row
xr10  lo2 whi2 rhi2 wwl10 rwl10 rwlb10 vdd vss row
xr11  lo3 whi2 rhi2 wwl11 rwl11 rwlb11 vdd vss row
xr12  lo0 whi3 rhi3 wwl12 rwl12 rwlb12 vdd vss row
xr13  lo1 whi3 rhi3 wwl13 rwl13 rwlb13 vdd vss row
xr14  lo2 whi3 rhi3 wwl14 rwl14 rwlb14 vdd vss row
xr15  lo3 whi3 rhi3 wwl15 rwl15 rwlb15 vdd vss row

.ends row_decoder
