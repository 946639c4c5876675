* ==============================================================================
* setup_hold.sp    input latch setup and hold to CLK rising
* ==============================================================================

.include input_buffer.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}
vss    vss    0 0

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* The operating point is solved with CLK low, so the latches start
* transparent on word 10 with D = 0xAAAA, EN low and WE high. CLK rises at
* 5 ns and 25 ns for a read pair and at 45 ns and 65 ns for a write pair,
* each pair a setup cycle and a hold cycle. The inputs change to word 5 with
* D = 0x5555 and EN high at setup_at from the start of each setup edge, and
* back at hold_at from the start of each hold edge. Even D bits, A0, A2 and
* EN rise first, odd D bits, A1 and A3 fall first. WE falls into the read
* and rises into the write, so EN and WE both move at every edge. WE is
* turned low at 35 ns, while the latches are open after the read pair.

.param setup_at = 0
.param hold_at  = 0

vin_clk  clk_in  0 pwl(0 0 5n 0 5.2n {vdd} 15n {vdd} 15.2n 0 25n 0 25.2n {vdd} 35n {vdd} 35.2n 0
+                      45n 0 45.2n {vdd} 55n {vdd} 55.2n 0 65n 0 65.2n {vdd})
vin_rise rise_in 0 pwl(0 0 {5n + setup_at} 0 {5.2n + setup_at} {vdd}
+                      {25n + hold_at} {vdd} {25.2n + hold_at} 0
+                      {45n + setup_at} 0 {45.2n + setup_at} {vdd}
+                      {65n + hold_at} {vdd} {65.2n + hold_at} 0)
vin_fall fall_in 0 pwl(0 {vdd} {5n + setup_at} {vdd} {5.2n + setup_at} 0
+                      {25n + hold_at} 0 {25.2n + hold_at} {vdd}
+                      {45n + setup_at} {vdd} {45.2n + setup_at} 0
+                      {65n + hold_at} 0 {65.2n + hold_at} {vdd})
vin_we   we_in   0 pwl(0 {vdd} {5n + setup_at} {vdd} {5.2n + setup_at} 0
+                      {25n + hold_at} 0 {25.2n + hold_at} {vdd} 35n {vdd} 35.2n 0
+                      {45n + setup_at} 0 {45.2n + setup_at} {vdd}
+                      {65n + hold_at} {vdd} {65.2n + hold_at} 0)

xin_clk  clk_in  clk  vbench vss input_buffer
xin_en   rise_in en   vbench vss input_buffer
xin_we   we_in   we   vbench vss input_buffer
xin_a0   rise_in a0   vbench vss input_buffer
xin_a1   fall_in a1   vbench vss input_buffer
xin_a2   rise_in a2   vbench vss input_buffer
xin_a3   fall_in a3   vbench vss input_buffer
xin_d0   rise_in d0   vbench vss input_buffer
xin_d1   fall_in d1   vbench vss input_buffer
xin_d2   rise_in d2   vbench vss input_buffer
xin_d3   fall_in d3   vbench vss input_buffer
xin_d4   rise_in d4   vbench vss input_buffer
xin_d5   fall_in d5   vbench vss input_buffer
xin_d6   rise_in d6   vbench vss input_buffer
xin_d7   fall_in d7   vbench vss input_buffer
xin_d8   rise_in d8   vbench vss input_buffer
xin_d9   fall_in d9   vbench vss input_buffer
xin_d10  rise_in d10  vbench vss input_buffer
xin_d11  fall_in d11  vbench vss input_buffer
xin_d12  rise_in d12  vbench vss input_buffer
xin_d13  fall_in d13  vbench vss input_buffer
xin_d14  rise_in d14  vbench vss input_buffer
xin_d15  fall_in d15  vbench vss input_buffer

* ------------------------------------------------------------------------------
* Array loads
* ------------------------------------------------------------------------------
* Each word line and bitline carries its 16 cells as one multi-finger device
* and its wire estimate from sessiletrimram.sp. The read word lines are left
* bare, since no figure here depends on their edges.

.subckt word_line_load wwl vdd vss
xm1   vss  wwl  vss  vss sg13_hv_nmos w=32u  l=0.6u ng=32  $ 16 cells' M1 gates
xm2   vdd  wwl  vdd  vdd sg13_hv_pmos w=4.8u l=0.5u ng=16  $ 16 cells' M2 gates
cwire wwl  vss  30f                                        $ word-line wire estimate
.ends word_line_load

.subckt bitline_load bl vss
xm1   bl   vss  vss  vss sg13_hv_nmos w=32u  l=0.6u ng=32  $ 16 cells' M1 drains, one shared drain a cell
cwire bl   vss  20f                                        $ bitline wire estimate
.ends bitline_load

* ------------------------------------------------------------------------------
* Control, decoder, drivers and the write loop
* ------------------------------------------------------------------------------
* The replica column, the completion detector and the guard delay close the
* write as in the macro, with DLY at code 0.

xcontrol clk en we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ wl_end rwwl rbl1 aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ wlen wlenb blen rden rdenb clear run vdd vss control

xdecoder aq0 aq1 aq2 aq3 wlenb rdenb
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vdd vss row_decoder

xwrite0   dq0  blen bl0  vdd vss write_driver
xwrite1   dq1  blen bl1  vdd vss write_driver
xwrite2   dq2  blen bl2  vdd vss write_driver
xwrite3   dq3  blen bl3  vdd vss write_driver
xwrite4   dq4  blen bl4  vdd vss write_driver
xwrite5   dq5  blen bl5  vdd vss write_driver
xwrite6   dq6  blen bl6  vdd vss write_driver
xwrite7   dq7  blen bl7  vdd vss write_driver
xwrite8   dq8  blen bl8  vdd vss write_driver
xwrite9   dq9  blen bl9  vdd vss write_driver
xwrite10  dq10 blen bl10 vdd vss write_driver
xwrite11  dq11 blen bl11 vdd vss write_driver
xwrite12  dq12 blen bl12 vdd vss write_driver
xwrite13  dq13 blen bl13 vdd vss write_driver
xwrite14  dq14 blen bl14 vdd vss write_driver
xwrite15  dq15 blen bl15 vdd vss write_driver
xwrite_r1 vdd  blen rbl1 vdd vss write_driver
xwrite_r0 vss  blen rbl0 vdd vss write_driver

xreplica    wlenb rbl1 rbl0 clear r1q r1b r0q r0b rwwl vdd vss replica_column
xcompletion wlen r1q r1b r0q r0b done vdd vss completion
xguard      done wlen run vss vss vss wl_end vdd vss guard_delay

cwire_blen blen vss 20f
cwire_rden rden vss 20f

xwwl0  wwl0  vdd vss word_line_load
xwwl1  wwl1  vdd vss word_line_load
xwwl2  wwl2  vdd vss word_line_load
xwwl3  wwl3  vdd vss word_line_load
xwwl4  wwl4  vdd vss word_line_load
xwwl5  wwl5  vdd vss word_line_load
xwwl6  wwl6  vdd vss word_line_load
xwwl7  wwl7  vdd vss word_line_load
xwwl8  wwl8  vdd vss word_line_load
xwwl9  wwl9  vdd vss word_line_load
xwwl10 wwl10 vdd vss word_line_load
xwwl11 wwl11 vdd vss word_line_load
xwwl12 wwl12 vdd vss word_line_load
xwwl13 wwl13 vdd vss word_line_load
xwwl14 wwl14 vdd vss word_line_load
xwwl15 wwl15 vdd vss word_line_load

xbl0  bl0  vss bitline_load
xbl1  bl1  vss bitline_load
xbl2  bl2  vss bitline_load
xbl3  bl3  vss bitline_load
xbl4  bl4  vss bitline_load
xbl5  bl5  vss bitline_load
xbl6  bl6  vss bitline_load
xbl7  bl7  vss bitline_load
xbl8  bl8  vss bitline_load
xbl9  bl9  vss bitline_load
xbl10 bl10 vss bitline_load
xbl11 bl11 vss bitline_load
xbl12 bl12 vss bitline_load
xbl13 bl13 vss bitline_load
xbl14 bl14 vss bitline_load
xbl15 bl15 vss bitline_load

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* The transient is stopped just past 74.5 ns rather than ended there. At
* ff_hot, after a hold failure that ran the write late, ngspice failed to
* converge on the final time point of every transient tried (74.4 to 85 ns)
* while the guard delay's bias string was still settling; a stopped run has
* no final time point. ngspice follows every stop in this deck with "Too
* many iterations without convergence", which signoff does not count as an
* error. Write data past 74.5 ns is judged at 74.5 ns, since meas cannot
* find a value at the last time point.

.tran 5p 75n 0 20p

.control
set num_threads=1
save vdd clk en we d0 d1 a0 a1 aq0 aq1 aq2 aq3 rden blen
save dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
save wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
save bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15

* ------------------------------------------------------------------------------
* Offset search
* ------------------------------------------------------------------------------
* One transient per offset, from the earliest change to the latest, with the
* same offset in the setup and the hold cycles. The nine kinds are
*
*   0 to 3  read: data rise, data fall, address rise, address fall
*   4       read: EN and WE
*   5 to 6  write: data rise, data fall
*   7       write: address, both edges
*   8       write: EN and WE
*
* by the edge of the input in the cycle judged. A read kind passes when
* every latch of its group is within 10% of the rail of the value it should
* hold 1 ns before CLK falls. Its EN and WE pass when RDEN is within 10% of
* VDD then and BLEN stayed within 10% of VSS through the cycle. A write
* passes its EN and WE when word line 5 rises within 10% of VDD and RDEN
* stays within 10% of VSS, its address when word line 5 rises so and every
* other word line stays within 10% of VSS, and its data when every bitline
* of the group is within 10% of the rail of the value written at the last
* instant word line 5 is above half VDD. A write that does not take place
* thus fails its address and data kinds too. The skews are taken at the
* pins, 50% to 50%, and a kind of two inputs takes the later one in setup
* and the earlier one in hold.
*
* Setup is the skew of the last pass before the first failure, and hold that
* of the first pass after the last failure. Either is withheld unless the list
* brackets it, and a pass after a setup failure or a failure after a hold pass
* is counted as out of order.

let kinds       = 9
let setup_skew  = vector(kinds)*0
let setup_open  = vector(kinds)*0 + 1
let setup_first = vector(kinds)*0
let setup_order = vector(kinds)*0
let hold_skew   = vector(kinds)*0
let hold_open   = vector(kinds)*0
let hold_fails  = vector(kinds)*0
let hold_seen   = vector(kinds)*0
let hold_order  = vector(kinds)*0
let runs = 0

foreach offset 0.00n 0.05n 0.10n 0.15n 0.20n 0.25n 0.30n 0.35n 0.40n 0.45n 0.50n 0.55n 0.60n 0.65n 0.70n 0.75n 0.80n 0.85n 0.90n 0.95n 1.00n
  alterparam setup_at = $offset
  alterparam hold_at  = $offset
  reset
  stop when time > 74.5n
  run
  let runs = runs + 1

  let vsup  = v(vdd)[0]
  let vhalf = 0.5*vsup
  let vlow  = 0.1*vsup
  let vhigh = 0.9*vsup

  * pin edges
  meas tran clk_rs  when v(clk)=$&vhalf rise=1 from=3n  to=8n  > /dev/null
  meas tran clk_rh  when v(clk)=$&vhalf rise=1 from=23n to=28n > /dev/null
  meas tran clk_ws  when v(clk)=$&vhalf rise=1 from=43n to=48n > /dev/null
  meas tran clk_wh  when v(clk)=$&vhalf rise=1 from=63n to=68n > /dev/null
  meas tran d_rs    when v(d0)=$&vhalf  rise=1 from=0n  to=15n > /dev/null
  meas tran d_fs    when v(d1)=$&vhalf  fall=1 from=0n  to=15n > /dev/null
  meas tran a_rs    when v(a0)=$&vhalf  rise=1 from=0n  to=15n > /dev/null
  meas tran a_fs    when v(a1)=$&vhalf  fall=1 from=0n  to=15n > /dev/null
  meas tran en_rs   when v(en)=$&vhalf  rise=1 from=0n  to=15n > /dev/null
  meas tran we_rs   when v(we)=$&vhalf  fall=1 from=0n  to=15n > /dev/null
  meas tran d_rh    when v(d1)=$&vhalf  rise=1 from=20n to=30n > /dev/null
  meas tran d_fh    when v(d0)=$&vhalf  fall=1 from=20n to=30n > /dev/null
  meas tran a_rh    when v(a1)=$&vhalf  rise=1 from=20n to=30n > /dev/null
  meas tran a_fh    when v(a0)=$&vhalf  fall=1 from=20n to=30n > /dev/null
  meas tran en_rh   when v(en)=$&vhalf  fall=1 from=20n to=30n > /dev/null
  meas tran we_rh   when v(we)=$&vhalf  rise=1 from=20n to=30n > /dev/null
  meas tran d_ws    when v(d0)=$&vhalf  rise=1 from=40n to=55n > /dev/null
  meas tran d_fws   when v(d1)=$&vhalf  fall=1 from=40n to=55n > /dev/null
  meas tran a_ws    when v(a0)=$&vhalf  rise=1 from=40n to=55n > /dev/null
  meas tran a_fws   when v(a1)=$&vhalf  fall=1 from=40n to=55n > /dev/null
  meas tran en_ws   when v(en)=$&vhalf  rise=1 from=40n to=55n > /dev/null
  meas tran we_ws   when v(we)=$&vhalf  rise=1 from=40n to=55n > /dev/null
  meas tran d_wh    when v(d1)=$&vhalf  rise=1 from=60n to=74n > /dev/null
  meas tran d_fwh   when v(d0)=$&vhalf  fall=1 from=60n to=74n > /dev/null
  meas tran a_wh    when v(a1)=$&vhalf  rise=1 from=60n to=74n > /dev/null
  meas tran a_fwh   when v(a0)=$&vhalf  fall=1 from=60n to=74n > /dev/null
  meas tran en_wh   when v(en)=$&vhalf  fall=1 from=60n to=74n > /dev/null
  meas tran we_wh   when v(we)=$&vhalf  fall=1 from=60n to=74n > /dev/null

  let skew_setup = vector(kinds)
  let skew_hold  = vector(kinds)
  let skew_setup[0] = (clk_rs - d_rs)*1e9
  let skew_setup[1] = (clk_rs - d_fs)*1e9
  let skew_setup[2] = (clk_rs - a_rs)*1e9
  let skew_setup[3] = (clk_rs - a_fs)*1e9
  let skew_setup[4] = (clk_rs - max(en_rs, we_rs))*1e9
  let skew_setup[5] = (clk_ws - d_ws)*1e9
  let skew_setup[6] = (clk_ws - d_fws)*1e9
  let skew_setup[7] = (clk_ws - max(a_ws, a_fws))*1e9
  let skew_setup[8] = (clk_ws - max(en_ws, we_ws))*1e9
  let skew_hold[0]  = (d_rh - clk_rh)*1e9
  let skew_hold[1]  = (d_fh - clk_rh)*1e9
  let skew_hold[2]  = (a_rh - clk_rh)*1e9
  let skew_hold[3]  = (a_fh - clk_rh)*1e9
  let skew_hold[4]  = (min(en_rh, we_rh) - clk_rh)*1e9
  let skew_hold[5]  = (d_wh - clk_wh)*1e9
  let skew_hold[6]  = (d_fwh - clk_wh)*1e9
  let skew_hold[7]  = (min(a_wh, a_fwh) - clk_wh)*1e9
  let skew_hold[8]  = (min(en_wh, we_wh) - clk_wh)*1e9

  let pass_setup = vector(kinds)*0 + 1
  let pass_hold  = vector(kinds)*0 + 1

  * read latches, 1 ns before CLK falls
  foreach k 0 2 4 6 8 10 12 14
    meas tran dq{$k}_setup find v(dq{$k}) at=14n > /dev/null
    meas tran dq{$k}_hold  find v(dq{$k}) at=34n > /dev/null
    let pass_setup[0] = pass_setup[0]*(dq{$k}_setup gt vhigh)
    let pass_hold[1]  = pass_hold[1]*(dq{$k}_hold gt vhigh)
  end
  foreach k 1 3 5 7 9 11 13 15
    meas tran dq{$k}_setup find v(dq{$k}) at=14n > /dev/null
    meas tran dq{$k}_hold  find v(dq{$k}) at=34n > /dev/null
    let pass_setup[1] = pass_setup[1]*(dq{$k}_setup lt vlow)
    let pass_hold[0]  = pass_hold[0]*(dq{$k}_hold lt vlow)
  end
  foreach k 0 2
    meas tran aq{$k}_setup find v(aq{$k}) at=14n > /dev/null
    meas tran aq{$k}_hold  find v(aq{$k}) at=34n > /dev/null
    let pass_setup[2] = pass_setup[2]*(aq{$k}_setup gt vhigh)
    let pass_hold[3]  = pass_hold[3]*(aq{$k}_hold gt vhigh)
  end
  foreach k 1 3
    meas tran aq{$k}_setup find v(aq{$k}) at=14n > /dev/null
    meas tran aq{$k}_hold  find v(aq{$k}) at=34n > /dev/null
    let pass_setup[3] = pass_setup[3]*(aq{$k}_setup lt vlow)
    let pass_hold[2]  = pass_hold[2]*(aq{$k}_hold lt vlow)
  end

  * read enables
  meas tran rden_rs find v(rden) at=14n                > /dev/null
  meas tran rden_rh find v(rden) at=34n                > /dev/null
  meas tran blen_rs max  v(blen) from=5n  to=25n       > /dev/null
  meas tran blen_rh max  v(blen) from=25n to=44n       > /dev/null
  let pass_setup[4] = (rden_rs gt vhigh)*(blen_rs lt vlow)
  let pass_hold[4]  = (rden_rh gt vhigh)*(blen_rh lt vlow)

  * write enables and word lines
  meas tran rden_ws max v(rden) from=45n to=65n        > /dev/null
  meas tran rden_wh max v(rden) from=65n to=74.5n      > /dev/null
  meas tran wwl5_ws max v(wwl5) from=45n to=65n        > /dev/null
  meas tran wwl5_wh max v(wwl5) from=65n to=74.5n      > /dev/null
  let pass_setup[8] = (wwl5_ws gt vhigh)*(rden_ws lt vlow)
  let pass_hold[8]  = (wwl5_wh gt vhigh)*(rden_wh lt vlow)
  let pass_setup[7] = wwl5_ws gt vhigh
  let pass_hold[7]  = wwl5_wh gt vhigh
  foreach k 0 1 2 3 4 6 7 8 9 10 11 12 13 14 15
    meas tran wwl{$k}_ws max v(wwl{$k}) from=45n to=65n   > /dev/null
    meas tran wwl{$k}_wh max v(wwl{$k}) from=65n to=74.5n > /dev/null
    let pass_setup[7] = pass_setup[7]*(wwl{$k}_ws lt vlow)
    let pass_hold[7]  = pass_hold[7]*(wwl{$k}_wh lt vlow)
  end

  * write data, at the last instant word line 5 is above half VDD
  let wl5_high = v(wwl5) gt vhalf
  let wl5_ws   = vecmax(time*wl5_high*(time gt 45e-9)*(time lt 65e-9))
  let wl5_wh   = vecmax(time*wl5_high*(time gt 65e-9)*(time le 74.5e-9))
  foreach k 0 2 4 6 8 10 12 14
    meas tran bl{$k}_ws find v(bl{$k}) at=$&wl5_ws > /dev/null
    meas tran bl{$k}_wh find v(bl{$k}) at=$&wl5_wh > /dev/null
    let pass_setup[5] = pass_setup[5]*(bl{$k}_ws gt vhigh)
    let pass_hold[6]  = pass_hold[6]*(bl{$k}_wh gt vhigh)
  end
  foreach k 1 3 5 7 9 11 13 15
    meas tran bl{$k}_ws find v(bl{$k}) at=$&wl5_ws > /dev/null
    meas tran bl{$k}_wh find v(bl{$k}) at=$&wl5_wh > /dev/null
    let pass_setup[6] = pass_setup[6]*(bl{$k}_ws lt vlow)
    let pass_hold[5]  = pass_hold[5]*(bl{$k}_wh lt vlow)
  end
  let pass_setup[5] = pass_setup[5]*(wl5_ws gt 0)
  let pass_setup[6] = pass_setup[6]*(wl5_ws gt 0)
  let pass_hold[5]  = pass_hold[5]*(wl5_wh gt 0)
  let pass_hold[6]  = pass_hold[6]*(wl5_wh gt 0)
  echo "offset $offset, setup skews $&skew_setup pass $&pass_setup, hold skews $&skew_hold pass $&pass_hold"

  * running figures
  if runs eq 1
    let setup_first = pass_setup
  end
  let setup_order = setup_order + (1 - setup_open)*pass_setup
  let setup_open  = setup_open*pass_setup
  let setup_skew  = setup_open*skew_setup + (1 - setup_open)*setup_skew
  let hold_order  = hold_order + hold_seen*(1 - pass_hold)
  let hold_seen   = hold_seen + pass_hold - hold_seen*pass_hold
  let hold_fails  = hold_fails + (1 - pass_hold)
  let hold_skew   = pass_hold*(hold_open*hold_skew + (1 - hold_open)*skew_hold)
  let hold_open   = pass_hold
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* A setup or hold figure in ns; a negative setup lets the input change after
* CLK rises, a negative hold before it.

let setup_found = setup_first*(1 - setup_open)
let hold_found  = hold_open*(hold_fails gt 0)
let k = 0
foreach kind read_data_rise read_data_fall read_address_rise read_address_fall read_control write_data_rise write_data_fall write_address write_control
  let found = setup_found[k]
  let skew  = setup_skew[k]
  if found gt 0
    echo "{$kind}_setup_ns = $&skew"
  else
    echo "{$kind}_setup_ns withheld: the offsets do not bracket the setup time"
  end
  let found = hold_found[k]
  let skew  = hold_skew[k]
  if found gt 0
    echo "{$kind}_hold_ns = $&skew"
  else
    echo "{$kind}_hold_ns withheld: the offsets do not bracket the hold time"
  end
  let k = k + 1
end

let out_of_order = mean(setup_order + hold_order)*length(setup_order)
echo "out_of_order_results = $&out_of_order"

let read_setup        = vecmax(setup_skew[0,4])
let write_setup       = vecmax(setup_skew[5,8])
let read_hold         = vecmax(hold_skew[0,4])
let write_hold        = vecmax(hold_skew[5,8])
let setup_worst       = vecmax(setup_skew)
let hold_worst        = vecmax(hold_skew)
let read_setup_found  = vecmin(setup_found[0,4])
let write_setup_found = vecmin(setup_found[5,8])
let read_hold_found   = vecmin(hold_found[0,4])
let write_hold_found  = vecmin(hold_found[5,8])

if read_setup_found gt 0
  echo "read_setup_ns = $&read_setup"
end
if write_setup_found gt 0
  echo "write_setup_ns = $&write_setup"
end
if read_hold_found gt 0
  echo "read_hold_ns = $&read_hold"
end
if write_hold_found gt 0
  echo "write_hold_ns = $&write_hold"
end
if read_setup_found*write_setup_found gt 0
  echo "setup_ns = $&setup_worst"
end
if read_hold_found*write_hold_found gt 0
  echo "hold_ns = $&hold_worst"
end
.endc

.end
