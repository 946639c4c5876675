* ==============================================================================
* control.sp    input registers, clocks and access sequencing
* ==============================================================================

.subckt control clk en we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ wl_end rwwl aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ wlen blen rden clear clearb run vdd vss

* ------------------------------------------------------------------------------
* Master-slave flip-flop, rising edge
* ------------------------------------------------------------------------------
* Both stages and both keepers are clocked inverters (C2MOS), so an overlap of
* ck and ckb at CLK falling cannot pass D, which changes at CLK falling.
* Unclocked long-channel keepers were tried and lost to the master's PMOS
* stack at ss_cold.

.subckt flop d q ck ckb vdd vss

* input inverter
xdin  db         d          vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ minimum
xdip  db         d          vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ minimum

* master, transparent while ck is low
xmn1  m          ckb        mn       vss sg13_hv_nmos w=0.3u l=0.6u  $ clocked, minimum for clock energy
xmn2  mn         db         vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ minimum
xmp1  m          ck         mp       vdd sg13_hv_pmos w=0.3u l=0.5u  $ clocked, minimum for clock energy
xmp2  mp         db         vdd      vdd sg13_hv_pmos w=0.3u l=0.5u  $ minimum
xmin  mi         m          vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ keeper forward, minimum
xmip  mi         m          vdd      vdd sg13_hv_pmos w=0.3u l=0.5u  $ keeper forward, minimum
xmkn1 m          ck         mkn      vss sg13_hv_nmos w=0.3u l=0.6u  $ clocked keeper, minimum
xmkn2 mkn        mi         vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ clocked keeper, minimum
xmkp1 m          ckb        mkp      vdd sg13_hv_pmos w=0.3u l=0.5u  $ clocked keeper, minimum
xmkp2 mkp        mi         vdd      vdd sg13_hv_pmos w=0.3u l=0.5u  $ clocked keeper, minimum

* slave, transparent while ck is high
xsn1  s          ck         sn       vss sg13_hv_nmos w=0.3u l=0.6u  $ clocked, minimum for clock energy
xsn2  sn         m          vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ minimum
xsp1  s          ckb        sp       vdd sg13_hv_pmos w=0.3u l=0.5u  $ clocked, minimum for clock energy
xsp2  sp         m          vdd      vdd sg13_hv_pmos w=0.3u l=0.5u  $ minimum
xqn   q          s          vss      vss sg13_hv_nmos w=0.6u l=0.6u  $ output, up to 14 fF of gates
xqp   q          s          vdd      vdd sg13_hv_pmos w=1.2u l=0.5u  $ output, up to 14 fF of gates
xskn1 s          ckb        skn      vss sg13_hv_nmos w=0.3u l=0.6u  $ clocked keeper, minimum
xskn2 skn        q          vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ clocked keeper, minimum
xskp1 s          ck         skp      vdd sg13_hv_pmos w=0.3u l=0.5u  $ clocked keeper, minimum
xskp2 skp        q          vdd      vdd sg13_hv_pmos w=0.3u l=0.5u  $ clocked keeper, minimum

.ends flop

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------

xcbn  ckb        clk        vss      vss sg13_hv_nmos w=3u   l=0.6u  $ 22 flops plus the ck stage
xcbp  ckb        clk        vdd      vdd sg13_hv_pmos w=5u   l=0.5u  $ fast rise into about 90 fF
xckn  ck         ckb        vss      vss sg13_hv_nmos w=2u   l=0.6u  $ 22 flops, endl and delay chain
xckp  ck         ckb        vdd      vdd sg13_hv_pmos w=8u   l=0.5u  $ fast rise into about 90 fF

* ------------------------------------------------------------------------------
* Delayed clocks
* ------------------------------------------------------------------------------
* ck1 trails ck by more than the flops' clock-to-output. ck2 trails ck1 by the
* bitline enable, the write driver and bitline settling.

xd1n  k1         ck         vss      vss sg13_hv_nmos w=0.3u l=2u    $ delay stage
xd1p  k1         ck         vdd      vdd sg13_hv_pmos w=0.6u l=2u    $ delay stage
xd2n  ck1        k1         vss      vss sg13_hv_nmos w=0.6u l=0.6u  $ drives BLEN gate and ck2 chain
xd2p  ck1        k1         vdd      vdd sg13_hv_pmos w=1.2u l=0.5u  $ drives BLEN gate and ck2 chain

xd3n  k3         ck1        vss      vss sg13_hv_nmos w=0.3u l=1u    $ delay stage
xd3p  k3         ck1        vdd      vdd sg13_hv_pmos w=0.6u l=1u    $ delay stage
xd4n  k4         k3         vss      vss sg13_hv_nmos w=0.3u l=1u    $ delay stage
xd4p  k4         k3         vdd      vdd sg13_hv_pmos w=0.6u l=1u    $ delay stage
xd5n  k5         k4         vss      vss sg13_hv_nmos w=0.3u l=1u    $ delay stage
xd5p  k5         k4         vdd      vdd sg13_hv_pmos w=0.6u l=1u    $ delay stage
xd6n  ck2        k5         vss      vss sg13_hv_nmos w=0.6u l=0.6u  $ drives two NAND inputs
xd6p  ck2        k5         vdd      vdd sg13_hv_pmos w=1.2u l=0.5u  $ drives two NAND inputs

* ------------------------------------------------------------------------------
* Access type ahead of the registers
* ------------------------------------------------------------------------------

xenn  enb        en         vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ minimum, off the clock path
xenp  enb        en         vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ minimum, off the clock path
xwan1 wrn        en         wa       vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack, twice minimum
xwan2 wa         we         vss      vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack, twice minimum
xwap1 wrn        en         vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ minimum
xwap2 wrn        we         vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ minimum
xwin  wrd        wrn        vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ drives one flop input
xwip  wrd        wrn        vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ drives one flop input
xron1 rdd        enb        vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ minimum
xron2 rdd        we         vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ minimum
xrop1 ro         enb        vdd      vdd sg13_hv_pmos w=1.2u l=0.5u  $ two-stack PMOS, four times minimum
xrop2 rdd        we         ro       vdd sg13_hv_pmos w=1.2u l=0.5u  $ two-stack PMOS, four times minimum

* ------------------------------------------------------------------------------
* Input registers
* ------------------------------------------------------------------------------

xfwr  wrd  wr   ck ckb vdd vss flop
xfrd  rdd  rd   ck ckb vdd vss flop
xfa0  a0   aq0  ck ckb vdd vss flop
xfa1  a1   aq1  ck ckb vdd vss flop
xfa2  a2   aq2  ck ckb vdd vss flop
xfa3  a3   aq3  ck ckb vdd vss flop
xfd0  d0   dq0  ck ckb vdd vss flop
xfd1  d1   dq1  ck ckb vdd vss flop
xfd2  d2   dq2  ck ckb vdd vss flop
xfd3  d3   dq3  ck ckb vdd vss flop
xfd4  d4   dq4  ck ckb vdd vss flop
xfd5  d5   dq5  ck ckb vdd vss flop
xfd6  d6   dq6  ck ckb vdd vss flop
xfd7  d7   dq7  ck ckb vdd vss flop
xfd8  d8   dq8  ck ckb vdd vss flop
xfd9  d9   dq9  ck ckb vdd vss flop
xfd10 d10  dq10 ck ckb vdd vss flop
xfd11 d11  dq11 ck ckb vdd vss flop
xfd12 d12  dq12 ck ckb vdd vss flop
xfd13 d13  dq13 ck ckb vdd vss flop
xfd14 d14  dq14 ck ckb vdd vss flop
xfd15 d15  dq15 ck ckb vdd vss flop

* ------------------------------------------------------------------------------
* End-of-write latch
* ------------------------------------------------------------------------------
* endlb is precharged while ck is low and pulled down by wl_end. The ck device
* in the pull-down stack stops a fight with the precharge at CLK falling.

xelp  endlb      ck         vdd      vdd sg13_hv_pmos w=1.5u l=0.5u  $ reset, beats the long keeper
xeln1 endlb      wl_end     el       vss sg13_hv_nmos w=4u   l=0.6u  $ set, first stage of wl_end to WLEN
xeln2 el         ck         vss      vss sg13_hv_nmos w=4u   l=0.6u  $ set, first stage of wl_end to WLEN
xein  endl       endlb      vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ keeper forward, minimum
xeip  endl       endlb      vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ keeper forward, minimum
xefn  endlb      endl       vss      vss sg13_hv_nmos w=0.3u l=3u    $ weak keeper, set and reset win
xefp  endlb      endl       vdd      vdd sg13_hv_pmos w=0.3u l=3u    $ weak keeper, set and reset win

* ------------------------------------------------------------------------------
* Write and read enables
* ------------------------------------------------------------------------------
* The clock term is taken from the CLK pin itself, so the clock-low backstop is
* two stages from the pin and does not wait for the register clock tree.

xwgn1 wlenb      ck2        wg1      vss sg13_hv_nmos w=3u   l=0.6u  $ four-stack, WLEN rise
xwgn2 wg1        wr         wg2      vss sg13_hv_nmos w=3u   l=0.6u  $ four-stack, WLEN rise
xwgn3 wg2        endlb      wg3      vss sg13_hv_nmos w=3u   l=0.6u  $ four-stack, WLEN rise
xwgn4 wg3        clk        vss      vss sg13_hv_nmos w=3u   l=0.6u  $ four-stack, WLEN rise
xwgp1 wlenb      ck2        vdd      vdd sg13_hv_pmos w=0.3u l=0.5u  $ ck2 falls after CLK, not timed
xwgp2 wlenb      wr         vdd      vdd sg13_hv_pmos w=0.3u l=0.5u  $ not timed
xwgp3 wlenb      endlb      vdd      vdd sg13_hv_pmos w=13u  l=0.5u  $ wl_end to WLEN falling
xwgp4 wlenb      clk        vdd      vdd sg13_hv_pmos w=13u  l=0.5u  $ CLK falling to WLEN falling
xwln  wlen       wlenb      vss      vss sg13_hv_nmos w=10u  l=0.6u  $ WLEN about 180 fF, fast fall
xwlp  wlen       wlenb      vdd      vdd sg13_hv_pmos w=12u  l=0.5u  $ WLEN rise, sized for fs_hot

xrgn1 rdenb      ck2        rg1      vss sg13_hv_nmos w=2u   l=0.6u  $ three-stack, RDEN rise
xrgn2 rg1        rd         rg2      vss sg13_hv_nmos w=2u   l=0.6u  $ three-stack, RDEN rise
xrgn3 rg2        clk        vss      vss sg13_hv_nmos w=2u   l=0.6u  $ three-stack, RDEN rise
xrgp1 rdenb      ck2        vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ not timed
xrgp2 rdenb      rd         vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ not timed
xrgp3 rdenb      clk        vdd      vdd sg13_hv_pmos w=1.5u l=0.5u  $ ends the read window
xrln  rden       rdenb      vss      vss sg13_hv_nmos w=2u   l=0.6u  $ 16 row NAND3s and 16 latch enables
xrlp  rden       rdenb      vdd      vdd sg13_hv_pmos w=10u  l=0.5u  $ read access path

* ------------------------------------------------------------------------------
* Replica word line sense
* ------------------------------------------------------------------------------
* The first inverter trips near the NMOS threshold (about a quarter of VDD),
* so rwwl_high drops only once M1 at the far end of the word line is off.

xsan  rwwl_sense rwwl       vss      vss sg13_hv_nmos w=2u   l=0.6u  $ strong N, low trip
xsap  rwwl_sense rwwl       vdd      vdd sg13_hv_pmos w=0.3u l=2u    $ weak P, low trip
xshn  rwwl_high  rwwl_sense vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ squares the slow edge
xshp  rwwl_high  rwwl_sense vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ squares the slow edge
xsln  rwwl_low   rwwl_high  vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ clear gate only
xslp  rwwl_low   rwwl_high  vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ clear gate only

* ------------------------------------------------------------------------------
* Bitline enable
* ------------------------------------------------------------------------------
* blenb = !(wr & (ck1 | wlen | rwwl_high)) in one complex gate.

xben1 blenb      ck1        be1      vss sg13_hv_nmos w=2u   l=0.6u  $ raises BLEN after ck1
xben2 blenb      wlen       be1      vss sg13_hv_nmos w=0.3u l=0.6u  $ hold term, minimum
xben3 blenb      rwwl_high  be1      vss sg13_hv_nmos w=0.3u l=0.6u  $ hold term, minimum
xben4 be1        wr         vss      vss sg13_hv_nmos w=2u   l=0.6u  $ in series with ck1
xbep1 blenb      wr         vdd      vdd sg13_hv_pmos w=0.3u l=0.5u  $ not timed
xbep2 blenb      ck1        bp1      vdd sg13_hv_pmos w=1u   l=0.5u  $ three-stack, release not timed
xbep3 bp1        wlen       bp2      vdd sg13_hv_pmos w=1u   l=0.5u  $ three-stack, release not timed
xbep4 bp2        rwwl_high  vdd      vdd sg13_hv_pmos w=1u   l=0.5u  $ three-stack, release not timed
xbln  blen       blenb      vss      vss sg13_hv_nmos w=1.5u l=0.6u  $ 18 driver NANDs plus 20 fF wire
xblp  blen       blenb      vdd      vdd sg13_hv_pmos w=6u   l=0.5u  $ 18 driver NANDs plus 20 fF wire
xrun  run        blenb      vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ guard-delay bias enable, one gate
xrup  run        blenb      vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ guard-delay bias enable, one gate

* ------------------------------------------------------------------------------
* Replica clear
* ------------------------------------------------------------------------------

xcln1 clearb     ckb        cl1      vss sg13_hv_nmos w=0.6u l=0.6u  $ three-stack
xcln2 cl1        wlenb      cl2      vss sg13_hv_nmos w=0.6u l=0.6u  $ three-stack
xcln3 cl2        rwwl_low   vss      vss sg13_hv_nmos w=0.6u l=0.6u  $ three-stack
xclp1 clearb     ckb        vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ drives the replica PMOS clear
xclp2 clearb     wlenb      vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ drives the replica PMOS clear
xclp3 clearb     rwwl_low   vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ drives the replica PMOS clear
xcin  clear      clearb     vss      vss sg13_hv_nmos w=0.6u l=0.6u  $ drives the replica NMOS clear
xcip  clear      clearb     vdd      vdd sg13_hv_pmos w=1.2u l=0.5u  $ drives the replica NMOS clear

.ends control
