* ==============================================================================
* row_decoder.sp    predecoded 4-to-16 decoder with word-line drivers
* ==============================================================================

.subckt row_decoder a0 a1 a2 a3 wlen rden
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vdd vss

* ------------------------------------------------------------------------------
* 2-to-4 predecoder
* ------------------------------------------------------------------------------
* Each output carries eight row NAND3 inputs, four word rows and four read rows.
* The true inputs come straight from the address flops.

.subckt predecode x0 x1 p0 p1 p2 p3 vdd vss

* input inverters
xi0n  x0b x0  vss vss sg13_hv_nmos w=0.6u l=0.6u  $ complement for two NAND2 inputs
xi0p  x0b x0  vdd vdd sg13_hv_pmos w=1.2u l=0.5u  $ complement for two NAND2 inputs
xi1n  x1b x1  vss vss sg13_hv_nmos w=0.6u l=0.6u  $ complement for two NAND2 inputs
xi1p  x1b x1  vdd vdd sg13_hv_pmos w=1.2u l=0.5u  $ complement for two NAND2 inputs

* p0 = !x1 & !x0
xg0n1 g0  x1b g0s vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xg0n2 g0s x0b vss vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xg0p1 g0  x1b vdd vdd sg13_hv_pmos w=0.6u l=0.5u  $ parallel pull-up
xg0p2 g0  x0b vdd vdd sg13_hv_pmos w=0.6u l=0.5u  $ parallel pull-up
xo0n  p0  g0  vss vss sg13_hv_nmos w=1u   l=0.6u  $ eight NAND3 inputs plus wire
xo0p  p0  g0  vdd vdd sg13_hv_pmos w=2.5u l=0.5u  $ eight NAND3 inputs plus wire

* p1 = !x1 & x0
xg1n1 g1  x1b g1s vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xg1n2 g1s x0 vss vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xg1p1 g1  x1b vdd vdd sg13_hv_pmos w=0.6u l=0.5u  $ parallel pull-up
xg1p2 g1  x0 vdd vdd sg13_hv_pmos w=0.6u l=0.5u  $ parallel pull-up
xo1n  p1  g1  vss vss sg13_hv_nmos w=1u   l=0.6u  $ eight NAND3 inputs plus wire
xo1p  p1  g1  vdd vdd sg13_hv_pmos w=2.5u l=0.5u  $ eight NAND3 inputs plus wire

* p2 = x1 & !x0
xg2n1 g2  x1 g2s vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xg2n2 g2s x0b vss vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xg2p1 g2  x1 vdd vdd sg13_hv_pmos w=0.6u l=0.5u  $ parallel pull-up
xg2p2 g2  x0b vdd vdd sg13_hv_pmos w=0.6u l=0.5u  $ parallel pull-up
xo2n  p2  g2  vss vss sg13_hv_nmos w=1u   l=0.6u  $ eight NAND3 inputs plus wire
xo2p  p2  g2  vdd vdd sg13_hv_pmos w=2.5u l=0.5u  $ eight NAND3 inputs plus wire

* p3 = x1 & x0
xg3n1 g3  x1 g3s vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xg3n2 g3s x0 vss vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xg3p1 g3  x1 vdd vdd sg13_hv_pmos w=0.6u l=0.5u  $ parallel pull-up
xg3p2 g3  x0 vdd vdd sg13_hv_pmos w=0.6u l=0.5u  $ parallel pull-up
xo3n  p3  g3  vss vss sg13_hv_nmos w=1u   l=0.6u  $ eight NAND3 inputs plus wire
xo3p  p3  g3  vdd vdd sg13_hv_pmos w=2.5u l=0.5u  $ eight NAND3 inputs plus wire

.ends predecode

* ------------------------------------------------------------------------------
* One row: write word line and read word-line pair
* ------------------------------------------------------------------------------
* The enable input sits next to the output in each NAND3 stack, because it is
* the last to arrive and the predecode lines settle before it rises.

.subckt row lo hi wlen rden wwl rwl rwlb vdd vss

* write word line
xwn1  wg  wlen w1  vss sg13_hv_nmos w=1.5u l=0.6u  $ three-stack, WLEN to WWL path
xwn2  w1  lo   w2  vss sg13_hv_nmos w=1.5u l=0.6u  $ three-stack
xwn3  w2  hi   vss vss sg13_hv_nmos w=1.5u l=0.6u  $ three-stack
xwp1  wg  wlen vdd vdd sg13_hv_pmos w=1.5u l=0.5u  $ ends WWL, driver input about 30 fF
xwp2  wg  lo   vdd vdd sg13_hv_pmos w=0.5u l=0.5u  $ not timed, WLEN is low first
xwp3  wg  hi   vdd vdd sg13_hv_pmos w=0.5u l=0.5u  $ not timed, WLEN is low first
xwdn  wwl wg   vss vss sg13_hv_nmos w=3u   l=0.6u  $ WWL fall sets write slack
xwdp  wwl wg   vdd vdd sg13_hv_pmos w=8u   l=0.5u  $ 16 M1 and M2 gates plus 30 fF, about 130 fF

* read word-line pair
xrn1  rg  rden r1  vss sg13_hv_nmos w=1.5u l=0.6u  $ three-stack
xrn2  r1  lo   r2  vss sg13_hv_nmos w=1.5u l=0.6u  $ three-stack
xrn3  r2  hi   vss vss sg13_hv_nmos w=1.5u l=0.6u  $ three-stack
xrp1  rg  rden vdd vdd sg13_hv_pmos w=0.6u l=0.5u  $ ends the read
xrp2  rg  lo   vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ not timed, RDEN is low first
xrp3  rg  hi   vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ not timed, RDEN is low first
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
xphi  a2 a3 hi0 hi1 hi2 hi3 vdd vss predecode

xr0   lo0 hi0 wlen rden wwl0  rwl0  rwlb0  vdd vss row
xr1   lo1 hi0 wlen rden wwl1  rwl1  rwlb1  vdd vss row
xr2   lo2 hi0 wlen rden wwl2  rwl2  rwlb2  vdd vss row
xr3   lo3 hi0 wlen rden wwl3  rwl3  rwlb3  vdd vss row
xr4   lo0 hi1 wlen rden wwl4  rwl4  rwlb4  vdd vss row
xr5   lo1 hi1 wlen rden wwl5  rwl5  rwlb5  vdd vss row
xr6   lo2 hi1 wlen rden wwl6  rwl6  rwlb6  vdd vss row
xr7   lo3 hi1 wlen rden wwl7  rwl7  rwlb7  vdd vss row
xr8   lo0 hi2 wlen rden wwl8  rwl8  rwlb8  vdd vss row
xr9   lo1 hi2 wlen rden wwl9  rwl9  rwlb9  vdd vss row
xr10  lo2 hi2 wlen rden wwl10 rwl10 rwlb10 vdd vss row
xr11  lo3 hi2 wlen rden wwl11 rwl11 rwlb11 vdd vss row
xr12  lo0 hi3 wlen rden wwl12 rwl12 rwlb12 vdd vss row
xr13  lo1 hi3 wlen rden wwl13 rwl13 rwlb13 vdd vss row
xr14  lo2 hi3 wlen rden wwl14 rwl14 rwlb14 vdd vss row
xr15  lo3 hi3 wlen rden wwl15 rwl15 rwlb15 vdd vss row

.ends row_decoder
