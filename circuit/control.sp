* ==============================================================================
* control.sp    input registers, clocks and access sequencing
* ==============================================================================

.subckt control clk en we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ wl_end rwwl rbl1 aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ wlen wlenb blen rden rdenb clear run vdd vss

* ------------------------------------------------------------------------------
* Input latch, transparent while CLK is low
* ------------------------------------------------------------------------------
* Inputs change at CLK falling and are held through the high phase, so a
* latch that closes at CLK rising samples them as a flip-flop would, with
* half the clocked devices. The decoder and the write drivers settle during
* the low phase, behind WLEN, RDEN and BLEN, which only rise with CLK.

.subckt latch d q ck ckb vdd vss

* input stage, clocked inverter
xin1  m          ckb        in1      vss sg13_hv_nmos w=0.3u l=0.6u  $ clocked, minimum for clock energy
xin2  in1        d          vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ minimum
xip1  m          ck         ip1      vdd sg13_hv_pmos w=0.3u l=0.5u  $ clocked, minimum for clock energy
xip2  ip1        d          vdd      vdd sg13_hv_pmos w=0.3u l=0.5u  $ minimum

* output
xqn   q          m          vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ drives a few gates
xqp   q          m          vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ drives a few gates

* keeper, clocked inverter
xkn1  m          ck         kn1      vss sg13_hv_nmos w=0.3u l=0.6u  $ clocked keeper, minimum
xkn2  kn1        q          vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ clocked keeper, minimum
xkp1  m          ckb        kp1      vdd sg13_hv_pmos w=0.3u l=0.5u  $ clocked keeper, minimum
xkp2  kp1        q          vdd      vdd sg13_hv_pmos w=0.3u l=0.5u  $ clocked keeper, minimum

.ends latch

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------

* ck = CLK OR BLEN, so the latches stay closed until the drivers have
* released the bitlines. A write ended by CLK falling then cannot take the
* next cycle's data or address while its word line is still up.
xcbn1 ckb        clk        vss      vss sg13_hv_nmos w=0.6u l=0.6u  $ NOR2, closes the latches with CLK
xcbn2 ckb        blen       vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ NOR2, BLEN rises after CLK, not timed
xcbp1 ckb        clk        cbp      vdd sg13_hv_pmos w=2u   l=0.5u  $ NOR2 two-stack, opens the latches
xcbp2 cbp        blen       vdd      vdd sg13_hv_pmos w=2u   l=0.5u  $ NOR2 two-stack
xckn  ck         ckb        vss      vss sg13_hv_nmos w=0.6u l=0.6u  $ 22 latches and the end latch
xckp  ck         ckb        vdd      vdd sg13_hv_pmos w=1.5u l=0.5u  $ 22 latches and the end latch

* estimated clock wires across the 22 latches
cwire_ck  ck  vss 20f
cwire_ckb ckb vss 20f

* ------------------------------------------------------------------------------
* Access type ahead of the latches
* ------------------------------------------------------------------------------

xenn  enb        en         vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ minimum, off the clock path
xenp  enb        en         vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ minimum, off the clock path
xwan1 wrn        en         wa       vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack, twice minimum
xwan2 wa         we         vss      vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack, twice minimum
xwap1 wrn        en         vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ minimum
xwap2 wrn        we         vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ minimum
xwin  wrd        wrn        vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ drives one latch input
xwip  wrd        wrn        vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ drives one latch input
xron1 rdd        enb        vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ minimum
xron2 rdd        we         vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ minimum
xrop1 ro         enb        vdd      vdd sg13_hv_pmos w=1.2u l=0.5u  $ two-stack PMOS, four times minimum
xrop2 rdd        we         ro       vdd sg13_hv_pmos w=1.2u l=0.5u  $ two-stack PMOS, four times minimum

* ------------------------------------------------------------------------------
* Input latches
* ------------------------------------------------------------------------------

xlwr  wrd  wr   ck ckb vdd vss latch
xlrd  rdd  rd   ck ckb vdd vss latch
xla0  a0   aq0  ck ckb vdd vss latch
xla1  a1   aq1  ck ckb vdd vss latch
xla2  a2   aq2  ck ckb vdd vss latch
xla3  a3   aq3  ck ckb vdd vss latch
xld0  d0   dq0  ck ckb vdd vss latch
xld1  d1   dq1  ck ckb vdd vss latch
xld2  d2   dq2  ck ckb vdd vss latch
xld3  d3   dq3  ck ckb vdd vss latch
xld4  d4   dq4  ck ckb vdd vss latch
xld5  d5   dq5  ck ckb vdd vss latch
xld6  d6   dq6  ck ckb vdd vss latch
xld7  d7   dq7  ck ckb vdd vss latch
xld8  d8   dq8  ck ckb vdd vss latch
xld9  d9   dq9  ck ckb vdd vss latch
xld10 d10  dq10 ck ckb vdd vss latch
xld11 d11  dq11 ck ckb vdd vss latch
xld12 d12  dq12 ck ckb vdd vss latch
xld13 d13  dq13 ck ckb vdd vss latch
xld14 d14  dq14 ck ckb vdd vss latch
xld15 d15  dq15 ck ckb vdd vss latch

* ------------------------------------------------------------------------------
* End-of-write latch
* ------------------------------------------------------------------------------
* endlb is precharged while ck is low and pulled down by wl_end. The ck device
* in the pull-down stack stops a fight with the precharge at CLK falling.

xelp  endlb      ck         vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ reset, beats the long keeper
xeln1 endlb      wl_end     el       vss sg13_hv_nmos w=2u   l=0.6u  $ set, first stage of wl_end to WLEN
xeln2 el         ck         vss      vss sg13_hv_nmos w=2u   l=0.6u  $ set, first stage of wl_end to WLEN
xein  endl       endlb      vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ keeper forward, minimum
xeip  endl       endlb      vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ keeper forward, minimum
xefn  endlb      endl       vss      vss sg13_hv_nmos w=0.3u l=3u    $ weak keeper, set and reset win
xefp  endlb      endl       vdd      vdd sg13_hv_pmos w=0.3u l=3u    $ weak keeper, set and reset win

* Power-up skew. The supply ramp couples endl up and holds endlb down, so a
* clock held high through power-up finds the write already ended.
xecn  vss        endlb      vss      vss sg13_hv_nmos w=1u   l=1u    $ gate capacitor to vss, about 4 fF
xecp  vdd        endl       vdd      vdd sg13_hv_pmos w=1u   l=1u    $ gate capacitor to vdd, about 4 fF

* ------------------------------------------------------------------------------
* Replica bitline sense
* ------------------------------------------------------------------------------
* rbl1 is driven high in every write by a driver and load copied from a data
* bitline, so it reaches this high trip point with the data bitlines. WLEN
* waits for it instead of a fixed delay.

xrsn  rbl_sense  rbl1       vss      vss sg13_hv_nmos w=0.6u l=0.6u  $ trip near half VDD
xrsp  rbl_sense  rbl1       vdd      vdd sg13_hv_pmos w=2u   l=0.5u  $ trip near half VDD
xrrn  rbl_ready  rbl_sense  vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ one NAND3 input
xrrp  rbl_ready  rbl_sense  vdd      vdd sg13_hv_pmos w=2u   l=0.5u  $ high trip, catches the slow fall early

* ------------------------------------------------------------------------------
* Write and read enables
* ------------------------------------------------------------------------------
* The clock term is taken from the CLK pin itself, so the clock-low backstop is
* two stages from the pin and does not wait for the register clock tree.

xwgn1 wlenb      rbl_ready  wg1      vss sg13_hv_nmos w=4u   l=0.6u  $ three-stack, five enable NORs, WLEN rise
xwgn2 wg1        endlb      wg2      vss sg13_hv_nmos w=4u   l=0.6u  $ three-stack, WLEN rise
xwgn3 wg2        clk        vss      vss sg13_hv_nmos w=4u   l=0.6u  $ three-stack, WLEN rise
xwgp1 wlenb      rbl_ready  vdd      vdd sg13_hv_pmos w=0.3u l=0.5u  $ falls after WLEN, not timed
xwgp2 wlenb      endlb      vdd      vdd sg13_hv_pmos w=7u   l=0.5u  $ wl_end to WLEN falling
xwgp3 wlenb      clk        vdd      vdd sg13_hv_pmos w=4u   l=0.5u  $ CLK falling to WLEN falling
xwln  wlen       wlenb      vss      vss sg13_hv_nmos w=0.6u l=0.6u  $ detector and guard delay only
xwlp  wlen       wlenb      vdd      vdd sg13_hv_pmos w=1.2u l=0.5u  $ detector and guard delay only

xrgn1 rdenb      rd         rg1      vss sg13_hv_nmos w=2u   l=0.6u  $ two-stack, four enable NORs and the RDEN inverter
xrgn2 rg1        clk        vss      vss sg13_hv_nmos w=2u   l=0.6u  $ two-stack, RDEN rise
xrgp1 rdenb      rd         vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ not timed
xrgp2 rdenb      clk        vdd      vdd sg13_hv_pmos w=2u   l=0.5u  $ ends the read window
xrln  rden       rdenb      vss      vss sg13_hv_nmos w=1u   l=0.6u  $ 16 latch enables
xrlp  rden       rdenb      vdd      vdd sg13_hv_pmos w=3u   l=0.5u  $ 16 latch enables

* ------------------------------------------------------------------------------
* Replica word line sense
* ------------------------------------------------------------------------------
* The first inverter trips near the NMOS threshold (about a quarter of VDD),
* so rwwl_high drops only once M1 at the far end of the word line is off.

xsan  rwwl_sense rwwl       vss      vss sg13_hv_nmos w=2u   l=0.6u  $ strong N, low trip
xsap  rwwl_sense rwwl       vdd      vdd sg13_hv_pmos w=0.3u l=1u    $ weak P, low trip
xshn  rwwl_high  rwwl_sense vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ squares the slow edge
xshp  rwwl_high  rwwl_sense vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ squares the slow edge
xsln  rwwl_low   rwwl_high  vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ clear gate only
xslp  rwwl_low   rwwl_high  vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ clear gate only

* ------------------------------------------------------------------------------
* Bitline enable
* ------------------------------------------------------------------------------
* blen = (wr & clk & endlb) | rwwl_high. The write term ends with wl_end or
* CLK falling, whichever is first, and the replica word line holds the
* drivers on until it is sensed below M1's threshold. The hold term does not
* need wr, which the latch may change after CLK falls.

xben1 blenb      wr         be1      vss sg13_hv_nmos w=1.5u l=0.6u  $ three-stack, raises BLEN with CLK
xben2 be1        endlb      be2      vss sg13_hv_nmos w=1.5u l=0.6u  $ three-stack
xben3 be2        clk        vss      vss sg13_hv_nmos w=1.5u l=0.6u  $ three-stack, CLK pin, no buffer delay
xben4 blenb      rwwl_high  vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ hold term, minimum
xbep1 blenb      rwwl_high  bp1      vdd sg13_hv_pmos w=1.5u l=0.5u  $ release, before CLK falls
xbep2 bp1        wr         vdd      vdd sg13_hv_pmos w=1u   l=0.5u  $ release, not timed
xbep3 bp1        endlb      vdd      vdd sg13_hv_pmos w=1u   l=0.5u  $ release, not timed
xbep4 bp1        clk        vdd      vdd sg13_hv_pmos w=1u   l=0.5u  $ release, not timed
xbln  blen       blenb      vss      vss sg13_hv_nmos w=1u   l=0.6u  $ 18 driver NANDs plus 20 fF wire
xblp  blen       blenb      vdd      vdd sg13_hv_pmos w=4u   l=0.5u  $ 18 driver NANDs plus 20 fF wire
xrun  run        blenb      vss      vss sg13_hv_nmos w=0.3u l=0.6u  $ guard-delay bias enable, one gate
xrup  run        blenb      vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ guard-delay bias enable, one gate

* ------------------------------------------------------------------------------
* Replica clear
* ------------------------------------------------------------------------------

xcln1 clearb     ckb        cl1      vss sg13_hv_nmos w=0.6u l=0.6u  $ three-stack
xcln2 cl1        wlenb      cl2      vss sg13_hv_nmos w=0.6u l=0.6u  $ three-stack
xcln3 cl2        rwwl_low   vss      vss sg13_hv_nmos w=0.6u l=0.6u  $ three-stack
xclp1 clearb     ckb        vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ clear inverter input
xclp2 clearb     wlenb      vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ clear inverter input
xclp3 clearb     rwwl_low   vdd      vdd sg13_hv_pmos w=0.6u l=0.5u  $ clear inverter input
xcin  clear      clearb     vss      vss sg13_hv_nmos w=0.6u l=0.6u  $ drives both replica NMOS clears
xcip  clear      clearb     vdd      vdd sg13_hv_pmos w=1.2u l=0.5u  $ drives both replica NMOS clears

.ends control
