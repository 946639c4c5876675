* ==============================================================================
* replica.sp    replica column, detector and guard against a data word
* ==============================================================================

.param code=0
.param dly0bit='code-2*floor(code/2)'
.param dly1bit='floor(code/2)-2*floor(code/4)'
.param dly2bit='floor(code/4)'

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The three blocks under test have their own ammeters. The data word, its
* drivers and the control stand-in share vdd, and input buffers sit on the
* bench supply.

vdd     vdd     0 {vdd}
vbench  vbench  0 {vdd}
vmrep   vdd vddrep   0
vmcomp  vdd vddcomp  0
vmguard vdd vddguard 0

vdly0 dly0 0 {dly0bit*vdd}
vdly1 dly1 0 {dly1bit*vdd}
vdly2 dly2 0 {dly2bit*vdd}

* ------------------------------------------------------------------------------
* Bench cells
* ------------------------------------------------------------------------------

.subckt bench_buffer in out vbench
xp1 mid in  vbench vbench sg13_hv_pmos w=1u l=0.5u
xn1 mid in  0      0      sg13_hv_nmos w=0.5u l=0.6u
xp2 out mid vbench vbench sg13_hv_pmos w=4u l=0.5u
xn2 out mid 0      0      sg13_hv_nmos w=2u l=0.6u
.ends bench_buffer

* row NAND3 and WWL driver, sizes as in row_decoder.sp, predecode tied high
.subckt bench_row wlen wwl vdd vss
xwn1 wg  wlen w1  vss sg13_hv_nmos w=1.5u l=0.6u
xwn2 w1  vdd  w2  vss sg13_hv_nmos w=1.5u l=0.6u
xwn3 w2  vdd  vss vss sg13_hv_nmos w=1.5u l=0.6u
xwp1 wg  wlen vdd vdd sg13_hv_pmos w=1.5u l=0.5u
xwp2 wg  vdd  vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xwp3 wg  vdd  vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xwdn wwl wg   vss vss sg13_hv_nmos w=3u   l=0.6u
xwdp wwl wg   vdd vdd sg13_hv_pmos w=8u   l=0.5u
cwwl wwl vss 30f
.ends bench_row

* one data column: driver, bitline with 15 other M1 drains, cell, trim load
.subckt bench_column d blen wwl q a b vdd vss
xdrv d blen bl vdd vss write_driver
cbl  bl vss 20f
xbd0 bl vss vss vss sg13_hv_nmos w=2u l=0.6u
xbd1 bl vss vss vss sg13_hv_nmos w=2u l=0.6u
xbd2 bl vss vss vss sg13_hv_nmos w=2u l=0.6u
xbd3 bl vss vss vss sg13_hv_nmos w=2u l=0.6u
xbd4 bl vss vss vss sg13_hv_nmos w=2u l=0.6u
xbd5 bl vss vss vss sg13_hv_nmos w=2u l=0.6u
xbd6 bl vss vss vss sg13_hv_nmos w=2u l=0.6u
xbd7 bl vss vss vss sg13_hv_nmos w=2u l=0.6u
xbd8 bl vss vss vss sg13_hv_nmos w=2u l=0.6u
xbd9 bl vss vss vss sg13_hv_nmos w=2u l=0.6u
xbd10 bl vss vss vss sg13_hv_nmos w=2u l=0.6u
xbd11 bl vss vss vss sg13_hv_nmos w=2u l=0.6u
xbd12 bl vss vss vss sg13_hv_nmos w=2u l=0.6u
xbd13 bl vss vss vss sg13_hv_nmos w=2u l=0.6u
xbd14 bl vss vss vss sg13_hv_nmos w=2u l=0.6u
xcell bl wwl vss vdd vss q a b vdd vss bitcell
xtrim q vss cap_cmim w=3.6u l=3.6u
cq    q vss 15f
.ends bench_column

* ------------------------------------------------------------------------------
* Control stand-in
* ------------------------------------------------------------------------------
* wlen = window AND NOT endl, with endl set by wl_end and reset while ck is
* low, as in the control block. With the row copy this puts about 0.5 ns
* between wl_end and the word line falling.

.subckt bench_control ck windowb wl_end wlen vbench
xsbp  setb  wl_end vbench vbench sg13_hv_pmos w=2u   l=0.5u
xsbn  setb  wl_end 0      0      sg13_hv_nmos w=1u   l=0.6u
xe1p  endl  setb   vbench vbench sg13_hv_pmos w=4u   l=0.5u
xe2p  endl  endlb  vbench vbench sg13_hv_pmos w=1u   l=0.5u
xe1n  endl  setb   e1     0      sg13_hv_nmos w=2u   l=0.6u
xe2n  e1    endlb  0      0      sg13_hv_nmos w=2u   l=0.6u
xf1p  endlb ck     vbench vbench sg13_hv_pmos w=1u   l=0.5u
xf2p  endlb endl   vbench vbench sg13_hv_pmos w=1u   l=0.5u
xf1n  endlb ck     f1     0      sg13_hv_nmos w=1u   l=0.6u
xf2n  f1    endl   0      0      sg13_hv_nmos w=1u   l=0.6u
xw1p  w1    windowb vbench vbench sg13_hv_pmos w=8u  l=0.5u
xw2p  wlen  endl   w1     vbench sg13_hv_pmos w=8u   l=0.5u
xw1n  wlen  windowb 0     0      sg13_hv_nmos w=2u   l=0.6u
xw2n  wlen  endl   0      0      sg13_hv_nmos w=4u   l=0.6u
.ends bench_control

* clear = NOT ck AND NOT wlen AND NOT rwwl_high, as in the control block,
* with an enable that holds it off until the first clock-low phase
.subckt bench_clear ck wlen rwwl enable clear clearb vbench
xckp  ckb    ck     vbench vbench sg13_hv_pmos w=1u   l=0.5u
xckn  ckb    ck     0      0      sg13_hv_nmos w=0.5u l=0.6u
xwlp  wlenb  wlen   vbench vbench sg13_hv_pmos w=1u   l=0.5u
xwln  wlenb  wlen   0      0      sg13_hv_nmos w=0.5u l=0.6u
xrwp  rwwlb  rwwl   vbench vbench sg13_hv_pmos w=0.5u l=0.5u
xrwn  rwwlb  rwwl   0      0      sg13_hv_nmos w=1u   l=0.6u
xn1   clearb ckb    c1     0      sg13_hv_nmos w=2u   l=0.6u
xn2   c1     wlenb  c2     0      sg13_hv_nmos w=2u   l=0.6u
xn3   c2     rwwlb  c3     0      sg13_hv_nmos w=2u   l=0.6u
xn4   c3     enable 0      0      sg13_hv_nmos w=2u   l=0.6u
xp1   clearb ckb    vbench vbench sg13_hv_pmos w=1u   l=0.5u
xp2   clearb wlenb  vbench vbench sg13_hv_pmos w=1u   l=0.5u
xp3   clearb rwwlb  vbench vbench sg13_hv_pmos w=1u   l=0.5u
xp4   clearb enable vbench vbench sg13_hv_pmos w=1u   l=0.5u
xcp   clear  clearb vbench vbench sg13_hv_pmos w=2u   l=0.5u
xcn   clear  clearb 0      0      sg13_hv_nmos w=1u   l=0.6u
.ends bench_clear

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* CLK rises at 0, 20 and 40 ns. Cycle 1 writes the inverse checkerboard with
* the replica cells preset to their written state, as after power-up, and no
* clear ahead of it. Cycle 2 writes the checkerboard and cycle 3 the inverse,
* each after the clear of the clock-low phase before it.

vck     ck_s     0 pwl(0 0 0.2n 0 0.4n {vdd} 10.2n {vdd} 10.4n 0 20.2n 0 20.4n {vdd} 30.2n {vdd} 30.4n 0 40.2n 0 40.4n {vdd} 50.2n {vdd} 50.4n 0)
vwindow windowb_s 0 pwl(0 {vdd} 2.3n {vdd} 2.5n 0 10.1n 0 10.3n {vdd} 22.3n {vdd} 22.5n 0 30.1n 0 30.3n {vdd} 42.3n {vdd} 42.5n 0 50.1n 0 50.3n {vdd})
vblen   blen_s   0 pwl(0 0 1n 0 1.2n {vdd} 10.6n {vdd} 10.8n 0 21n 0 21.2n {vdd} 30.6n {vdd} 30.8n 0 41n 0 41.2n {vdd} 50.6n {vdd} 50.8n 0)
vclren  clren_s  0 pwl(0 0 10n 0 10.2n {vdd})
vdodd   dodd_s   0 pwl(0 0 20.3n 0 20.5n {vdd} 40.3n {vdd} 40.5n 0)
vdeven  deven_s  0 pwl(0 {vdd} 20.3n {vdd} 20.5n 0 40.3n 0 40.5n {vdd})

xbck    ck_s      ck      vbench bench_buffer
xbwin   windowb_s windowb vbench bench_buffer
xbblen  blen_s    blen    vbench bench_buffer
xbclren clren_s   clren   vbench bench_buffer
xbodd   dodd_s    dodd    vbench bench_buffer
xbeven  deven_s   deven   vbench bench_buffer

xctl ck windowb wl_end wlen vbench bench_control
xclr ck wlen rwwl clren clear clearb vbench bench_clear

* ------------------------------------------------------------------------------
* Blocks under test
* ------------------------------------------------------------------------------
* run is blen, as in the control block.

xrep   wlen rbl1 rbl0 clear clearb r1q r1b r0q r0b rwwl vddrep vss replica_column
xcomp  wlen r1q r1b r0q r0b done vddcomp vss completion
xguard done wlen blen dly0 dly1 dly2 wl_end vddguard vss guard_delay

xdrv1 vdd blen rbl1 vdd vss write_driver
xdrv0 vss blen rbl0 vdd vss write_driver
vss vss 0 0

* ------------------------------------------------------------------------------
* Data word
* ------------------------------------------------------------------------------

xrow wlen wwl vdd vss bench_row
xcol0 deven blen wwl q0 a0 b0 vdd vss bench_column
xcol1 dodd blen wwl q1 a1 b1 vdd vss bench_column
xcol2 deven blen wwl q2 a2 b2 vdd vss bench_column
xcol3 dodd blen wwl q3 a3 b3 vdd vss bench_column
xcol4 deven blen wwl q4 a4 b4 vdd vss bench_column
xcol5 dodd blen wwl q5 a5 b5 vdd vss bench_column
xcol6 deven blen wwl q6 a6 b6 vdd vss bench_column
xcol7 dodd blen wwl q7 a7 b7 vdd vss bench_column
xcol8 deven blen wwl q8 a8 b8 vdd vss bench_column
xcol9 dodd blen wwl q9 a9 b9 vdd vss bench_column
xcol10 deven blen wwl q10 a10 b10 vdd vss bench_column
xcol11 dodd blen wwl q11 a11 b11 vdd vss bench_column
xcol12 deven blen wwl q12 a12 b12 vdd vss bench_column
xcol13 dodd blen wwl q13 a13 b13 vdd vss bench_column
xcol14 deven blen wwl q14 a14 b14 vdd vss bench_column
xcol15 dodd blen wwl q15 a15 b15 vdd vss bench_column

* checkerboard preset (odd bits 1), replica cells preset written
.ic v(q0)=0 v(a0)=0 v(b0)={vdd}
.ic v(q1)={vdd} v(a1)={vdd} v(b1)=0
.ic v(q2)=0 v(a2)=0 v(b2)={vdd}
.ic v(q3)={vdd} v(a3)={vdd} v(b3)=0
.ic v(q4)=0 v(a4)=0 v(b4)={vdd}
.ic v(q5)={vdd} v(a5)={vdd} v(b5)=0
.ic v(q6)=0 v(a6)=0 v(b6)={vdd}
.ic v(q7)={vdd} v(a7)={vdd} v(b7)=0
.ic v(q8)=0 v(a8)=0 v(b8)={vdd}
.ic v(q9)={vdd} v(a9)={vdd} v(b9)=0
.ic v(q10)=0 v(a10)=0 v(b10)={vdd}
.ic v(q11)={vdd} v(a11)={vdd} v(b11)=0
.ic v(q12)=0 v(a12)=0 v(b12)={vdd}
.ic v(q13)={vdd} v(a13)={vdd} v(b13)=0
.ic v(q14)=0 v(a14)=0 v(b14)={vdd}
.ic v(q15)={vdd} v(a15)={vdd} v(b15)=0
.ic v(r1q)={vdd} v(xrep.r1a)={vdd} v(r1b)=0 v(r0q)=0 v(xrep.r0a)=0 v(r0b)={vdd}

* detector trip points, from a 40 ns ramp on a separate copy once the
* writes are over
vsweep sweep 0 pwl(0 0 60n 0 100n {vdd})
xtrip vdd sweep sweep sweep sweep tripdone vdd vss completion

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* More Newton iterations: with 18 cells preset by .ic the first operating
* point fails to converge at sf_cold otherwise.
.option itl1=500
.tran 20p 100n

.control
set num_threads=1
save vdd wlen wwl rwwl done wl_end xtrip.r1qh xtrip.r1bl sweep r1q r1b r0q
save r0b clear q0 q1 q2 q3 q4 q5 q6 q7 q8 q9
save q10 q11 q12 q13 q14 q15 b0 b1 b2 b3 b4 b5
save b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 vmrep#branch vmcomp#branch
save vmguard#branch
run

let vsup  = v(vdd)[0]
let vhalf = 0.5*vsup
let vlow  = 0.1*vsup
let vhigh = 0.9*vsup

* cycle 1: replica cells preset written, no done, write ended by the clock
meas tran done_wrong_max  max v(done) from=0 to=20n
meas tran wwl_fall_wrong  when v(wwl)=$&vhalf fall=1 from=2n to=20n
let wrong_state_done_max_v = done_wrong_max
let wrong_state_wl_fall_ns = wwl_fall_wrong*1e9
echo "wrong_state_done_max_v = $&wrong_state_done_max_v"
echo "wrong_state_wl_fall_ns = $&wrong_state_wl_fall_ns"

* clear in the clock-low phase of cycle 1
meas tran clear_rise when v(clear)=$&vhalf rise=1 from=10n to=20n
meas tran r1q_clr when v(r1q)=$&vlow  fall=1 from=10n to=20n
meas tran r1b_clr when v(r1b)=$&vhigh rise=1 from=10n to=20n
meas tran r0q_clr when v(r0q)=$&vhigh rise=1 from=10n to=20n
meas tran r0b_clr when v(r0b)=$&vlow  fall=1 from=10n to=20n
let clear_end = max(max(r1q_clr, r1b_clr), max(r0q_clr, r0b_clr))
let replica_clear_ns = (clear_end - clear_rise)*1e9
echo "replica_clear_ns = $&replica_clear_ns"

let dms_min   = 100
let slack_min = 10
let margin_min = 10

* cycle 2
meas tran wlen_rise2 when v(wlen)=$&vhalf rise=1 from=20n to=40n
meas tran r1q_90_2  when v(r1q)=$&vhigh rise=1 from=20n to=40n
meas tran r1b_90_2  when v(r1b)=$&vlow  fall=1 from=20n to=40n
meas tran r0q_90_2  when v(r0q)=$&vlow  fall=1 from=20n to=40n
meas tran r0b_90_2  when v(r0b)=$&vhigh rise=1 from=20n to=40n
meas tran done_rise2 when v(done)=$&vhalf rise=1 from=20n to=40n
meas tran wwl_fall2  when v(wwl)=$&vhalf fall=1 from=23n to=40n
meas tran q0_s2 when v(q0)=$&vlow fall=1 from=20n to=40n
meas tran b0_s2 when v(b0)=$&vhigh rise=1 from=20n to=40n
meas tran q1_s2 when v(q1)=$&vhigh rise=1 from=20n to=40n
meas tran b1_s2 when v(b1)=$&vlow fall=1 from=20n to=40n
meas tran q2_s2 when v(q2)=$&vlow fall=1 from=20n to=40n
meas tran b2_s2 when v(b2)=$&vhigh rise=1 from=20n to=40n
meas tran q3_s2 when v(q3)=$&vhigh rise=1 from=20n to=40n
meas tran b3_s2 when v(b3)=$&vlow fall=1 from=20n to=40n
meas tran q4_s2 when v(q4)=$&vlow fall=1 from=20n to=40n
meas tran b4_s2 when v(b4)=$&vhigh rise=1 from=20n to=40n
meas tran q5_s2 when v(q5)=$&vhigh rise=1 from=20n to=40n
meas tran b5_s2 when v(b5)=$&vlow fall=1 from=20n to=40n
meas tran q6_s2 when v(q6)=$&vlow fall=1 from=20n to=40n
meas tran b6_s2 when v(b6)=$&vhigh rise=1 from=20n to=40n
meas tran q7_s2 when v(q7)=$&vhigh rise=1 from=20n to=40n
meas tran b7_s2 when v(b7)=$&vlow fall=1 from=20n to=40n
meas tran q8_s2 when v(q8)=$&vlow fall=1 from=20n to=40n
meas tran b8_s2 when v(b8)=$&vhigh rise=1 from=20n to=40n
meas tran q9_s2 when v(q9)=$&vhigh rise=1 from=20n to=40n
meas tran b9_s2 when v(b9)=$&vlow fall=1 from=20n to=40n
meas tran q10_s2 when v(q10)=$&vlow fall=1 from=20n to=40n
meas tran b10_s2 when v(b10)=$&vhigh rise=1 from=20n to=40n
meas tran q11_s2 when v(q11)=$&vhigh rise=1 from=20n to=40n
meas tran b11_s2 when v(b11)=$&vlow fall=1 from=20n to=40n
meas tran q12_s2 when v(q12)=$&vlow fall=1 from=20n to=40n
meas tran b12_s2 when v(b12)=$&vhigh rise=1 from=20n to=40n
meas tran q13_s2 when v(q13)=$&vhigh rise=1 from=20n to=40n
meas tran b13_s2 when v(b13)=$&vlow fall=1 from=20n to=40n
meas tran q14_s2 when v(q14)=$&vlow fall=1 from=20n to=40n
meas tran b14_s2 when v(b14)=$&vhigh rise=1 from=20n to=40n
meas tran q15_s2 when v(q15)=$&vhigh rise=1 from=20n to=40n
meas tran b15_s2 when v(b15)=$&vlow fall=1 from=20n to=40n
let settle2 = q0_s2
let settle2 = max(settle2, b0_s2)
let settle2 = max(settle2, q1_s2)
let settle2 = max(settle2, b1_s2)
let settle2 = max(settle2, q2_s2)
let settle2 = max(settle2, b2_s2)
let settle2 = max(settle2, q3_s2)
let settle2 = max(settle2, b3_s2)
let settle2 = max(settle2, q4_s2)
let settle2 = max(settle2, b4_s2)
let settle2 = max(settle2, q5_s2)
let settle2 = max(settle2, b5_s2)
let settle2 = max(settle2, q6_s2)
let settle2 = max(settle2, b6_s2)
let settle2 = max(settle2, q7_s2)
let settle2 = max(settle2, b7_s2)
let settle2 = max(settle2, q8_s2)
let settle2 = max(settle2, b8_s2)
let settle2 = max(settle2, q9_s2)
let settle2 = max(settle2, b9_s2)
let settle2 = max(settle2, q10_s2)
let settle2 = max(settle2, b10_s2)
let settle2 = max(settle2, q11_s2)
let settle2 = max(settle2, b11_s2)
let settle2 = max(settle2, q12_s2)
let settle2 = max(settle2, b12_s2)
let settle2 = max(settle2, q13_s2)
let settle2 = max(settle2, b13_s2)
let settle2 = max(settle2, q14_s2)
let settle2 = max(settle2, b14_s2)
let settle2 = max(settle2, q15_s2)
let settle2 = max(settle2, b15_s2)
let r1_90_2 = (max(r1q_90_2, r1b_90_2) - wlen_rise2)*1e9
let r0_90_2 = (max(r0q_90_2, r0b_90_2) - wlen_rise2)*1e9
let settle_ns2 = (settle2 - wlen_rise2)*1e9
let done_ns2 = (done_rise2 - wlen_rise2)*1e9
let dms2 = (done_rise2 - settle2)*1e9
let slack2 = (wwl_fall2 - settle2)*1e9
let margin2 = (30e-9 - wwl_fall2)*1e9
let dms_min = min(dms_min, dms2)
let slack_min = min(slack_min, slack2)
let margin_min = min(margin_min, margin2)
echo "cycle2_r1_90_ns = $&r1_90_2"
echo "cycle2_r0_90_ns = $&r0_90_2"
echo "cycle2_data_settle_ns = $&settle_ns2"
echo "cycle2_done_ns = $&done_ns2"
echo "cycle2_done_minus_settle_ns = $&dms2"
echo "cycle2_write_slack_ns = $&slack2"

* cycle 3
meas tran wlen_rise3 when v(wlen)=$&vhalf rise=1 from=40n to=60n
meas tran r1q_90_3  when v(r1q)=$&vhigh rise=1 from=40n to=60n
meas tran r1b_90_3  when v(r1b)=$&vlow  fall=1 from=40n to=60n
meas tran r0q_90_3  when v(r0q)=$&vlow  fall=1 from=40n to=60n
meas tran r0b_90_3  when v(r0b)=$&vhigh rise=1 from=40n to=60n
meas tran done_rise3 when v(done)=$&vhalf rise=1 from=40n to=60n
meas tran wwl_fall3  when v(wwl)=$&vhalf fall=1 from=43n to=60n
meas tran q0_s3 when v(q0)=$&vhigh rise=1 from=40n to=60n
meas tran b0_s3 when v(b0)=$&vlow fall=1 from=40n to=60n
meas tran q1_s3 when v(q1)=$&vlow fall=1 from=40n to=60n
meas tran b1_s3 when v(b1)=$&vhigh rise=1 from=40n to=60n
meas tran q2_s3 when v(q2)=$&vhigh rise=1 from=40n to=60n
meas tran b2_s3 when v(b2)=$&vlow fall=1 from=40n to=60n
meas tran q3_s3 when v(q3)=$&vlow fall=1 from=40n to=60n
meas tran b3_s3 when v(b3)=$&vhigh rise=1 from=40n to=60n
meas tran q4_s3 when v(q4)=$&vhigh rise=1 from=40n to=60n
meas tran b4_s3 when v(b4)=$&vlow fall=1 from=40n to=60n
meas tran q5_s3 when v(q5)=$&vlow fall=1 from=40n to=60n
meas tran b5_s3 when v(b5)=$&vhigh rise=1 from=40n to=60n
meas tran q6_s3 when v(q6)=$&vhigh rise=1 from=40n to=60n
meas tran b6_s3 when v(b6)=$&vlow fall=1 from=40n to=60n
meas tran q7_s3 when v(q7)=$&vlow fall=1 from=40n to=60n
meas tran b7_s3 when v(b7)=$&vhigh rise=1 from=40n to=60n
meas tran q8_s3 when v(q8)=$&vhigh rise=1 from=40n to=60n
meas tran b8_s3 when v(b8)=$&vlow fall=1 from=40n to=60n
meas tran q9_s3 when v(q9)=$&vlow fall=1 from=40n to=60n
meas tran b9_s3 when v(b9)=$&vhigh rise=1 from=40n to=60n
meas tran q10_s3 when v(q10)=$&vhigh rise=1 from=40n to=60n
meas tran b10_s3 when v(b10)=$&vlow fall=1 from=40n to=60n
meas tran q11_s3 when v(q11)=$&vlow fall=1 from=40n to=60n
meas tran b11_s3 when v(b11)=$&vhigh rise=1 from=40n to=60n
meas tran q12_s3 when v(q12)=$&vhigh rise=1 from=40n to=60n
meas tran b12_s3 when v(b12)=$&vlow fall=1 from=40n to=60n
meas tran q13_s3 when v(q13)=$&vlow fall=1 from=40n to=60n
meas tran b13_s3 when v(b13)=$&vhigh rise=1 from=40n to=60n
meas tran q14_s3 when v(q14)=$&vhigh rise=1 from=40n to=60n
meas tran b14_s3 when v(b14)=$&vlow fall=1 from=40n to=60n
meas tran q15_s3 when v(q15)=$&vlow fall=1 from=40n to=60n
meas tran b15_s3 when v(b15)=$&vhigh rise=1 from=40n to=60n
let settle3 = q0_s3
let settle3 = max(settle3, b0_s3)
let settle3 = max(settle3, q1_s3)
let settle3 = max(settle3, b1_s3)
let settle3 = max(settle3, q2_s3)
let settle3 = max(settle3, b2_s3)
let settle3 = max(settle3, q3_s3)
let settle3 = max(settle3, b3_s3)
let settle3 = max(settle3, q4_s3)
let settle3 = max(settle3, b4_s3)
let settle3 = max(settle3, q5_s3)
let settle3 = max(settle3, b5_s3)
let settle3 = max(settle3, q6_s3)
let settle3 = max(settle3, b6_s3)
let settle3 = max(settle3, q7_s3)
let settle3 = max(settle3, b7_s3)
let settle3 = max(settle3, q8_s3)
let settle3 = max(settle3, b8_s3)
let settle3 = max(settle3, q9_s3)
let settle3 = max(settle3, b9_s3)
let settle3 = max(settle3, q10_s3)
let settle3 = max(settle3, b10_s3)
let settle3 = max(settle3, q11_s3)
let settle3 = max(settle3, b11_s3)
let settle3 = max(settle3, q12_s3)
let settle3 = max(settle3, b12_s3)
let settle3 = max(settle3, q13_s3)
let settle3 = max(settle3, b13_s3)
let settle3 = max(settle3, q14_s3)
let settle3 = max(settle3, b14_s3)
let settle3 = max(settle3, q15_s3)
let settle3 = max(settle3, b15_s3)
let r1_90_3 = (max(r1q_90_3, r1b_90_3) - wlen_rise3)*1e9
let r0_90_3 = (max(r0q_90_3, r0b_90_3) - wlen_rise3)*1e9
let settle_ns3 = (settle3 - wlen_rise3)*1e9
let done_ns3 = (done_rise3 - wlen_rise3)*1e9
let dms3 = (done_rise3 - settle3)*1e9
let slack3 = (wwl_fall3 - settle3)*1e9
let margin3 = (50e-9 - wwl_fall3)*1e9
let dms_min = min(dms_min, dms3)
let slack_min = min(slack_min, slack3)
let margin_min = min(margin_min, margin3)
echo "cycle3_r1_90_ns = $&r1_90_3"
echo "cycle3_r0_90_ns = $&r0_90_3"
echo "cycle3_data_settle_ns = $&settle_ns3"
echo "cycle3_done_ns = $&done_ns3"
echo "cycle3_done_minus_settle_ns = $&dms3"
echo "cycle3_write_slack_ns = $&slack3"

* worst of both writes
let r1_90_ns = max(r1_90_2, r1_90_3)
let r0_90_ns = max(r0_90_2, r0_90_3)
let data_settle_ns = max(settle_ns2, settle_ns3)
let done_ns = min(done_ns2, done_ns3)
echo "r1_90_ns = $&r1_90_ns"
echo "r0_90_ns = $&r0_90_ns"
echo "data_settle_ns = $&data_settle_ns"
echo "done_ns = $&done_ns"
echo "done_minus_settle_ns = $&dms_min"
echo "replica_write_slack_ns = $&slack_min"
echo "wl_fall_before_clk_ns = $&margin_min"

* energy of the three blocks over the cycle-2 write, and idle current
let irep   = i(vmrep)
let icomp  = i(vmcomp)
let iguard = i(vmguard)
meas tran qrep   integ irep   from=20n to=40n
meas tran qcomp  integ icomp  from=20n to=40n
meas tran qguard integ iguard from=20n to=40n
meas tran lrep   avg irep   from=90n to=100n
meas tran lcomp  avg icomp  from=90n to=100n
meas tran lguard avg iguard from=90n to=100n
let replica_energy_pj    = qrep*vsup*1e12
let completion_energy_pj = qcomp*vsup*1e12
let guard_energy_pj      = qguard*vsup*1e12
let idle_na = (lrep + lcomp + lguard)*1e9
echo "replica_energy_pj = $&replica_energy_pj"
echo "completion_energy_pj = $&completion_energy_pj"
echo "guard_energy_pj = $&guard_energy_pj"
echo "blocks_idle_na = $&idle_na"

* static trip points of the detectors
meas tran trip_high find v(sweep) when v(xtrip.r1qh)=$&vhalf fall=1 from=60n to=100n
meas tran trip_low  find v(sweep) when v(xtrip.r1bl)=$&vhalf fall=1 from=60n to=100n
let trip_high_frac = trip_high/vsup
let trip_low_frac  = trip_low/vsup
echo "trip_high_frac = $&trip_high_frac"
echo "trip_low_frac = $&trip_low_frac"
.endc

.end
