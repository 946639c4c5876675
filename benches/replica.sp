* ==============================================================================
* replica.sp    replica column, detector and guard against a data word
* ==============================================================================

.include input_buffer.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The replica column, the detector and the guard delay have their own
* ammeters. The control, the decoder and the data word share vdd, and the
* input buffers sit on the bench supply.

vdd     vdd     0 {vdd}
vbench  vbench  0 {vdd}
vss     vss     0 0
vmrep   vdd vddrep   0
vmcomp  vdd vddcomp  0
vmguard vdd vddguard 0

* ------------------------------------------------------------------------------
* Data column
* ------------------------------------------------------------------------------
* Driver, bitline with its wire and the M1 drains of the 15 other cells of
* the column, the cell, and a data Q load (kit MIM and wire estimate). The
* drains are one device of 30 fingers: the kit gives an even finger count
* the same drain area and perimeter per finger, and the gates are off, so
* it loads the bitline as the 15 cells do with a fifteenth of the devices.

.subckt bench_column d blen wwl q a b vdd vss
xdrv  d blen bl vdd vss write_driver
cbl   bl vss 20f
xbd   bl vss vss vss sg13_hv_nmos w=30u l=0.6u ng=30  $ the 15 other cells' M1 drains
xcell bl wwl vss vdd vss q a b vdd vss bitcell
xtrim q vss cap_cmim w=3.6u l=3.6u
cq    q vss 15f
.ends bench_column

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* CLK rises at 0, 20 and 40 ns and stops low at 50 ns, and the inputs change
* with each falling edge. Word 0 is written three times: the inverse
* checkerboard (even bits 1), the checkerboard (odd bits 1) and the inverse.
*
* The first rising edge starts at 0 ns, so no clock-low phase precedes the
* first write, and the operating point is solved with CLK low so that the
* input latches are transparent and defined.

vin_clk  clk_in  0 pwl(0 0 0.2n {vdd} 10n {vdd} 10.2n 0 20n 0 20.2n {vdd} 30n {vdd} 30.2n 0 40n 0 40.2n {vdd} 50n {vdd} 50.2n 0)
vin_en   en_in   0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
vin_we   we_in   0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
vin_addr addr_in 0 0
vin_even even_in 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 30n 0 30.2n {vdd} 50n {vdd} 50.2n 0)
vin_odd  odd_in  0 pwl(0 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0)
vin_dly  dly_in  0 0

xin_clk  clk_in  clk  vbench 0 input_buffer
xin_en   en_in   en   vbench 0 input_buffer
xin_we   we_in   we   vbench 0 input_buffer
xin_a0   addr_in a0   vbench 0 input_buffer
xin_a1   addr_in a1   vbench 0 input_buffer
xin_a2   addr_in a2   vbench 0 input_buffer
xin_a3   addr_in a3   vbench 0 input_buffer
xin_d0   even_in d0   vbench 0 input_buffer
xin_d1   odd_in  d1   vbench 0 input_buffer
xin_d2   even_in d2   vbench 0 input_buffer
xin_d3   odd_in  d3   vbench 0 input_buffer
xin_d4   even_in d4   vbench 0 input_buffer
xin_d5   odd_in  d5   vbench 0 input_buffer
xin_d6   even_in d6   vbench 0 input_buffer
xin_d7   odd_in  d7   vbench 0 input_buffer
xin_d8   even_in d8   vbench 0 input_buffer
xin_d9   odd_in  d9   vbench 0 input_buffer
xin_d10  even_in d10  vbench 0 input_buffer
xin_d11  odd_in  d11  vbench 0 input_buffer
xin_d12  even_in d12  vbench 0 input_buffer
xin_d13  odd_in  d13  vbench 0 input_buffer
xin_d14  even_in d14  vbench 0 input_buffer
xin_d15  odd_in  d15  vbench 0 input_buffer
xin_dly0 dly_in  dly0 vbench 0 input_buffer
xin_dly1 dly_in  dly1 vbench 0 input_buffer
xin_dly2 dly_in  dly2 vbench 0 input_buffer

* ------------------------------------------------------------------------------
* Control and row decoder
* ------------------------------------------------------------------------------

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

* ------------------------------------------------------------------------------
* Blocks under test
* ------------------------------------------------------------------------------

xrep   wlenb rbl1 rbl0 clear r1q r1b r0q r0b rwwl vddrep vss replica_column
xcomp  wlen r1q r1b r0q r0b done vddcomp vss completion
xguard done wlen run dly0 dly1 dly2 wl_end vddguard vss guard_delay

xwrite_r1 vdd blen rbl1 vdd vss write_driver
xwrite_r0 vss blen rbl0 vdd vss write_driver

* ------------------------------------------------------------------------------
* Replica cells preset to their written state
* ------------------------------------------------------------------------------
* The control asserts the clear in the operating point and until the first
* clock edge reaches it, about 1 ns later. Bench currents, each a 1 kohm pull
* to the written level, hold Q and B of both replica cells through that time
* and fall to zero from 5 ns, after WLEN has risen, so they load nothing in
* the timed writes. An .ic preset alone is cleared before WLEN rises.

vholdwin holdwin 0 pwl(0 1 5n 1 5.5n 0)
bhold_r1q 0 r1q i=v(holdwin)*(v(vdd)-v(r1q))*1m
bhold_r1b 0 r1b i=v(holdwin)*(0-v(r1b))*1m
bhold_r0q 0 r0q i=v(holdwin)*(0-v(r0q))*1m
bhold_r0b 0 r0b i=v(holdwin)*(v(vdd)-v(r0b))*1m

* ------------------------------------------------------------------------------
* Data word 0
* ------------------------------------------------------------------------------

cwire_wwl0 wwl0 vss 30f

xcol0  dq0  blen wwl0 q0  na0  b0  vdd vss bench_column
xcol1  dq1  blen wwl0 q1  na1  b1  vdd vss bench_column
xcol2  dq2  blen wwl0 q2  na2  b2  vdd vss bench_column
xcol3  dq3  blen wwl0 q3  na3  b3  vdd vss bench_column
xcol4  dq4  blen wwl0 q4  na4  b4  vdd vss bench_column
xcol5  dq5  blen wwl0 q5  na5  b5  vdd vss bench_column
xcol6  dq6  blen wwl0 q6  na6  b6  vdd vss bench_column
xcol7  dq7  blen wwl0 q7  na7  b7  vdd vss bench_column
xcol8  dq8  blen wwl0 q8  na8  b8  vdd vss bench_column
xcol9  dq9  blen wwl0 q9  na9  b9  vdd vss bench_column
xcol10 dq10 blen wwl0 q10 na10 b10 vdd vss bench_column
xcol11 dq11 blen wwl0 q11 na11 b11 vdd vss bench_column
xcol12 dq12 blen wwl0 q12 na12 b12 vdd vss bench_column
xcol13 dq13 blen wwl0 q13 na13 b13 vdd vss bench_column
xcol14 dq14 blen wwl0 q14 na14 b14 vdd vss bench_column
xcol15 dq15 blen wwl0 q15 na15 b15 vdd vss bench_column

* ------------------------------------------------------------------------------
* Detector trip points
* ------------------------------------------------------------------------------
* A separate detector copy sees a 40 ns ramp on its own inputs while the
* writes run. It shares only the ideal supplies, so it does not disturb them,
* and the idle window at the end has no edges to resolve. A DC sweep would
* start without the replica preset and find the cells metastable.

vsweep sweep 0 pwl(0 0 40n {vdd})
xtrip vdd sweep sweep sweep sweep tripdone vdd vss completion

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* More Newton iterations. With the default abstol and vntol this deck takes
* about 15 Newton iterations per time point and runs about ten times longer.
*
* The operating point is found by a transient of 200 ns in 1 ns steps with
* every source at its 0 ns value. Gmin stepping converged at four corners and
* failed at sf_cold, where the fallback to this transient came after 40 s of
* failed stepping. The transient alone takes about 8 s at every corner, and
* the data cells, which hold 0 or 1 depending on the route, are written in
* the first cycle. The start check below shows the rest of the state.
*
* The step is held by the truncation error at its default tolerance rather
* than by a 20 ps maximum, so the quiet parts of the run take 100 ps steps.
* Against the 20 ps maximum a tolerance of 1 moved the timed figures by at
* most 0.022 ns at the five corners, and the default moved them by 0.015 ns
* more at tt (settle +12 ps, pulse +15 ps, done after settle -5 ps) in 40%
* less time.
.option itl1=500 abstol=1e-10 vntol=1e-4
.tran 20p 100n 0 100p

.control
set num_threads=1
optran 0 0 0 1n 200n 0
save vdd clk wlen wwl0 done wl_end clear r1q r1b r0q r0b sweep xcol1.bl
save xtrip.r1qh xtrip.r1bl
save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
save b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15
save vmrep#branch vmcomp#branch vmguard#branch
save blen rwwl xcontrol.endlb xcomp.armed xguard.x aq0 aq1 aq2 aq3
save dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
run

let vsup  = v(vdd)[0]
let vhalf = 0.5*vsup
let vlow  = 0.1*vsup
let vhigh = 0.9*vsup

* word line and bit 1's bitline, which the checkerboard writes 1, for the
* model bench's mismatch deck
set wr_singlescale
set wr_vecnames
wrdata write_one.dat v(wwl0) v(xcol1.bl)

* ------------------------------------------------------------------------------
* State at the first rising edge
* ------------------------------------------------------------------------------
* CLK rises at 0 ns, so the operating point is the state the first write
* starts from. With CLK low the input latches follow their inputs, the end
* latch is precharged, the detector's armed latch is reset by WLEN, the guard
* delay rests and the bench holds the replicas written, so these nodes hold
* the levels below however the point was found. A node off its level by more
* than 10% of the supply is counted.

let start_off = 0
foreach node wlen blen wl_end wwl0 rwwl done xcomp.armed r1b r0q aq0 aq1 aq2 aq3 dq1 dq3 dq5 dq7 dq9 dq11 dq13 dq15
  let start_off = start_off + (v({$node})[0] gt vlow)
end
foreach node xcontrol.endlb clear xguard.x r1q r0b dq0 dq2 dq4 dq6 dq8 dq10 dq12 dq14
  let start_off = start_off + (v({$node})[0] lt vhigh)
end
echo "start_state_nodes_off = $&start_off"

* ------------------------------------------------------------------------------
* Wrong-state cycle
* ------------------------------------------------------------------------------
* The figures of this cycle are withheld unless both replica cells still hold
* their preset within 10% of the rails as WLEN rises.

meas tran wlen_max1 max v(wlen) from=0 to=10n
meas tran done_wrong_max max v(done) from=0 to=20n
meas tran clk_fall1 when v(clk)=$&vhalf fall=1 from=5n to=15n
let held = 0
if wlen_max1 gt vhalf
  meas tran wlen_rise1 when v(wlen)=$&vhalf rise=1 from=0 to=10n
  meas tran r1q_at_wlen find v(r1q) when v(wlen)=$&vhalf rise=1 from=0 to=10n
  meas tran r1b_at_wlen find v(r1b) when v(wlen)=$&vhalf rise=1 from=0 to=10n
  meas tran r0q_at_wlen find v(r0q) when v(wlen)=$&vhalf rise=1 from=0 to=10n
  meas tran r0b_at_wlen find v(r0b) when v(wlen)=$&vhalf rise=1 from=0 to=10n
  let r1q_frac = r1q_at_wlen/vsup
  let r0q_frac = r0q_at_wlen/vsup
  echo "wrong_state_r1q_at_wlen_frac = $&r1q_frac"
  echo "wrong_state_r0q_at_wlen_frac = $&r0q_frac"
  let held = (r1q_at_wlen gt vhigh) * (r1b_at_wlen lt vlow) * (r0q_at_wlen lt vlow) * (r0b_at_wlen gt vhigh)
end
if held gt 0
  meas tran wwl_fall1 when v(wwl0)=$&vhalf fall=1 from=$&wlen_rise1 to=20n
  let wl_after_clk = (wwl_fall1 - clk_fall1)*1e9
  let wrong_state_done_max_v = done_wrong_max
  echo "wrong_state_wl_fall_after_clk_ns = $&wl_after_clk"
  echo "wrong_state_done_max_v = $&wrong_state_done_max_v"
else
  echo "wrong-state figures withheld: the replica preset did not hold until WLEN rose"
end

* word left by the wrong-state cycle, read before the next rising edge
let wrong_state_bits_ok = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q{$k}_left find v(q{$k}) at=19.5n
  let expect = 1 - ($k - 2*floor($k/2))
  let q_left = q{$k}_left
  let wrong_state_bits_ok = wrong_state_bits_ok + expect*(q_left gt vhigh) + (1 - expect)*(q_left lt vlow)
end
echo "wrong_state_bits_ok = $&wrong_state_bits_ok"

* clear in the clock-low phase after it
meas tran clear_rise when v(clear)=$&vhalf rise=1 from=10n to=20n
meas tran r1q_clr when v(r1q)=$&vlow  fall=1 from=10n to=20n
meas tran r1b_clr when v(r1b)=$&vhigh rise=1 from=10n to=20n
meas tran r0q_clr when v(r0q)=$&vhigh rise=1 from=10n to=20n
meas tran r0b_clr when v(r0b)=$&vlow  fall=1 from=10n to=20n
let clear_end = max(max(r1q_clr, r1b_clr), max(r0q_clr, r0b_clr))
let replica_clear_ns = (clear_end - clear_rise)*1e9
echo "replica_clear_ns = $&replica_clear_ns"

* ------------------------------------------------------------------------------
* Timed writes
* ------------------------------------------------------------------------------
* Times are printed from CLK rising. A write counts as ended by the clock if
* wl_end did not rise before CLK fell.

let dms_min    = 100
let slack_min  = 100
let margin_min = 100
let r1_max     = 0
let r0_max     = 0
let settle_max = 0
let done_min   = 100
let no_done    = 0
let unsettled  = 0
let backstop   = 0

foreach c 2 3
  let t_start = ($c - 1)*20e-9 - 1e-9
  let t_stop  = t_start + 20e-9
  meas tran clk_rise{$c} when v(clk)=$&vhalf rise=1 from=$&t_start to=$&t_stop
  meas tran clk_fall{$c} when v(clk)=$&vhalf fall=1 from=$&t_start to=$&t_stop
  let t0 = clk_rise{$c}
  let t1 = clk_fall{$c} + 4e-9
  meas tran wlen_rise{$c} when v(wlen)=$&vhalf rise=1 from=$&t0 to=$&t1
  let tw = wlen_rise{$c}
  meas tran wwl_fall{$c}  when v(wwl0)=$&vhalf fall=1 from=$&tw to=$&t1
  meas tran wwl_rise{$c}  when v(wwl0)=$&vhalf rise=1 from=$&tw to=$&t1
  meas tran r1q_90_{$c} when v(r1q)=$&vhigh rise=1 from=$&t0 to=$&t1
  meas tran r1b_90_{$c} when v(r1b)=$&vlow  fall=1 from=$&t0 to=$&t1
  meas tran r0q_90_{$c} when v(r0q)=$&vlow  fall=1 from=$&t0 to=$&t1
  meas tran r0b_90_{$c} when v(r0b)=$&vhigh rise=1 from=$&t0 to=$&t1
  let r1_ns = (max(r1q_90_{$c}, r1b_90_{$c}) - t0)*1e9
  let r0_ns = (max(r0q_90_{$c}, r0b_90_{$c}) - t0)*1e9
  let wlen_ns = (wlen_rise{$c} - t0)*1e9
  let wl_fall_ns = (wwl_fall{$c} - t0)*1e9
  let r1_max = max(r1_max, r1_ns)
  let r0_max = max(r0_max, r0_ns)
  echo "cycle{$c}_wlen_ns = $&wlen_ns"
  let wl_rise_ns = (wwl_rise{$c} - t0)*1e9
  echo "cycle{$c}_wl_rise_ns = $&wl_rise_ns"
  echo "cycle{$c}_r1_90_ns = $&r1_ns"
  echo "cycle{$c}_r0_90_ns = $&r0_ns"

  * farthest data cell, Q and B within 10% of the rails they were written to;
  * a node already there at CLK rising counts as settled
  let settle{$c} = t0
  let wrong{$c} = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran q{$k}_start{$c} find v(q{$k}) at=$&t0
    meas tran q{$k}_end{$c}   find v(q{$k}) at=$&t1
    meas tran b{$k}_start{$c} find v(b{$k}) at=$&t0
    meas tran b{$k}_end{$c}   find v(b{$k}) at=$&t1
    let expect = ($k + $c) - 2*floor(($k + $c)/2)
    let q_start = q{$k}_start{$c}
    let q_end   = q{$k}_end{$c}
    let b_start = b{$k}_start{$c}
    let b_end   = b{$k}_end{$c}
    let q_start_ok = expect*(q_start gt vhigh) + (1 - expect)*(q_start lt vlow)
    let q_end_ok   = expect*(q_end gt vhigh) + (1 - expect)*(q_end lt vlow)
    let b_start_ok = expect*(b_start lt vlow) + (1 - expect)*(b_start gt vhigh)
    let b_end_ok   = expect*(b_end lt vlow) + (1 - expect)*(b_end gt vhigh)
    if q_end_ok * b_end_ok gt 0
      if q_start_ok lt 1
        if expect gt 0
          meas tran q{$k}_s{$c} when v(q{$k})=$&vhigh rise=last from=$&t0 to=$&t1
        else
          meas tran q{$k}_s{$c} when v(q{$k})=$&vlow fall=last from=$&t0 to=$&t1
        end
        let settle{$c} = max(settle{$c}, q{$k}_s{$c})
      end
      if b_start_ok lt 1
        if expect gt 0
          meas tran b{$k}_s{$c} when v(b{$k})=$&vlow fall=last from=$&t0 to=$&t1
        else
          meas tran b{$k}_s{$c} when v(b{$k})=$&vhigh rise=last from=$&t0 to=$&t1
        end
        let settle{$c} = max(settle{$c}, b{$k}_s{$c})
      end
    else
      let wrong{$c} = wrong{$c} + 1
    end
  end
  let not_written = wrong{$c}
  let unsettled = unsettled + not_written
  let settle_ns = (settle{$c} - t0)*1e9
  let settle_max = max(settle_max, settle_ns)
  echo "cycle{$c}_bits_not_written = $&not_written"
  echo "cycle{$c}_data_settle_ns = $&settle_ns"

  * done and wl_end, where they rose
  meas tran done_max{$c}   max v(done)   from=$&t0 to=$&t1
  meas tran wl_end_max{$c} max v(wl_end) from=$&t0 to=$&t1
  let done_peak = done_max{$c}
  let wl_end_peak = wl_end_max{$c}
  if done_peak gt vhalf
    meas tran done_rise{$c} when v(done)=$&vhalf rise=1 from=$&t0 to=$&t1
    let done_ns = (done_rise{$c} - t0)*1e9
    let dms = (done_rise{$c} - settle{$c})*1e9
    let done_min = min(done_min, done_ns)
    let dms_min = min(dms_min, dms)
    echo "cycle{$c}_done_ns = $&done_ns"
    echo "cycle{$c}_done_minus_settle_ns = $&dms"
  else
    let no_done = no_done + 1
    echo "cycle {$c}: done did not rise"
  end
  if wl_end_peak gt vhalf
    meas tran wl_end_rise{$c} when v(wl_end)=$&vhalf rise=1 from=$&t0 to=$&t1
    let wl_end_ns = (wl_end_rise{$c} - t0)*1e9
    echo "cycle{$c}_wl_end_ns = $&wl_end_ns"
    let late = wl_end_rise{$c} gt clk_fall{$c}
    let backstop = backstop + late
  else
    let backstop = backstop + 1
    echo "cycle {$c}: wl_end did not rise"
  end
  echo "cycle{$c}_wl_fall_ns = $&wl_fall_ns"
  let slack = (wwl_fall{$c} - settle{$c})*1e9
  let margin = (clk_fall{$c} - wwl_fall{$c})*1e9
  let slack_min = min(slack_min, slack)
  let margin_min = min(margin_min, margin)
end

* ------------------------------------------------------------------------------
* Figures over the timed writes
* ------------------------------------------------------------------------------

echo "r1_90_ns = $&r1_max"
echo "r0_90_ns = $&r0_max"
echo "data_settle_ns = $&settle_max"
echo "timed_writes_ended_by_clock = $&backstop"
echo "wl_fall_before_clk_ns = $&margin_min"
if no_done + unsettled gt 0
  echo "done_minus_settle_ns withheld: $&no_done timed writes without done, $&unsettled bits not written"
else
  echo "done_ns = $&done_min"
  echo "done_minus_settle_ns = $&dms_min"
end
if backstop + unsettled gt 0
  echo "replica_write_slack_ns withheld: $&backstop timed writes ended by CLK falling, $&unsettled bits not written"
else
  echo "replica_write_slack_ns = $&slack_min"
end

* energy of the three blocks over the first timed write, and idle current
let irep   = i(vmrep)
let icomp  = i(vmcomp)
let iguard = i(vmguard)
meas tran qrep   integ irep   from=19n to=39n
meas tran qcomp  integ icomp  from=19n to=39n
meas tran qguard integ iguard from=19n to=39n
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
meas tran trip_high find v(sweep) when v(xtrip.r1qh)=$&vhalf fall=1 from=0 to=40n
meas tran trip_low  find v(sweep) when v(xtrip.r1bl)=$&vhalf fall=1 from=0 to=40n
let trip_high_frac = trip_high/vsup
let trip_low_frac  = trip_low/vsup
echo "trip_high_frac = $&trip_high_frac"
echo "trip_low_frac = $&trip_low_frac"
.endc

.end
