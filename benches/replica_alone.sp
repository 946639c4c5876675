* ==============================================================================
* replica_alone.sp    replica column alone, two writes and their clears
* ==============================================================================

.include input_buffer.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Two 20 ns cycles follow a first clock-low phase, with CLK rising at 4 and
* 24 ns. In each, rbl1 is driven high 1 ns after CLK rises, WLEN is high
* from 2.8 to 8 ns after it, and rbl1 returns to VSS 1 ns after WLEN falls.
* The clear is high through each clock-low phase once WLEN is low. rbl0
* stays at VSS, so R1 is written 0 to 1 and R0 1 to 0.

vin_wlenb wlenb_in 0 pwl(0 {vdd} 6.8n {vdd} 7n 0 12n 0 12.2n {vdd}
+                        26.8n {vdd} 27n 0 32n 0 32.2n {vdd})
vin_rbl1  rbl1_in  0 pwl(0 0 5n 0 5.2n {vdd} 13n {vdd} 13.2n 0 25n 0 25.2n {vdd} 33n {vdd} 33.2n 0)
vin_clear clear_in 0 pwl(0 {vdd} 4n {vdd} 4.2n 0 15n 0 15.2n {vdd} 24n {vdd} 24.2n 0
+                        35n 0 35.2n {vdd})
vin_rbl0  rbl0_in  0 0

xin_wlenb  wlenb_in  wlenb  vbench 0 input_buffer
xin_rbl1   rbl1_in   rbl1   vbench 0 input_buffer
xin_rbl0   rbl0_in   rbl0   vbench 0 input_buffer
xin_clear  clear_in  clear  vbench 0 input_buffer

xdut wlenb rbl1 rbl0 clear r1q r1b r0q r0b rwwl vdd 0 replica_column

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.tran 10p 44n

.control
set num_threads=1
save vdd rwwl r1q r1b r0q r0b
run

let vsup  = v(vdd)[0]
let vhalf = 0.5*vsup
let vlow  = 0.1*vsup
let vhigh = 0.9*vsup

* ------------------------------------------------------------------------------
* Writes
* ------------------------------------------------------------------------------
* The time runs from rwwl rising through half supply to the last of the four
* replica nodes past 90% of its swing. Both writes print under one name.

foreach w 1 2
  let t_start = ($w - 1)*20e-9 + 5e-9
  let t_stop  = t_start + 10e-9
  meas tran wl_{$w}     when v(rwwl)=$&vhalf rise=1 from=$&t_start to=$&t_stop
  meas tran r1q_90_{$w} when v(r1q)=$&vhigh  rise=1 from=$&t_start to=$&t_stop
  meas tran r1b_90_{$w} when v(r1b)=$&vlow   fall=1 from=$&t_start to=$&t_stop
  meas tran r0q_90_{$w} when v(r0q)=$&vlow   fall=1 from=$&t_start to=$&t_stop
  meas tran r0b_90_{$w} when v(r0b)=$&vhigh  rise=1 from=$&t_start to=$&t_stop
  let last = max(max(r1q_90_{$w}, r1b_90_{$w}), max(r0q_90_{$w}, r0b_90_{$w}))
  let write_ns = (last - wl_{$w})*1e9
  echo "replica_alone_write_ns = $&write_ns"
end

* ------------------------------------------------------------------------------
* Clears
* ------------------------------------------------------------------------------
* Read at the end of each clock-low phase: R1 holds 0 and R0 holds 1, each
* node within 10% of its rail.

let cleared = 1
foreach t 3.9e-9 23.9e-9 43.9e-9
  meas tran r1q_at find v(r1q) at=$t
  meas tran r1b_at find v(r1b) at=$t
  meas tran r0q_at find v(r0q) at=$t
  meas tran r0b_at find v(r0b) at=$t
  if r1q_at > vlow or r1b_at < vhigh or r0q_at < vhigh or r0b_at > vlow
    let cleared = 0
  end
end
echo "replica_alone_clear_ok = $&cleared"
.endc

.end
