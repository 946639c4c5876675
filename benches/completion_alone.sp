* ==============================================================================
* completion_alone.sp    completion detector alone, writes and stale replicas
* ==============================================================================

.include input_buffer.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}

* ------------------------------------------------------------------------------
* Replica node drivers
* ------------------------------------------------------------------------------
* Each replica node is driven as its cell would drive it: Q by a copy of
* INV2 into the 35 fF data-like load, B by a copy of INV1 into the INV2
* gate. A pair of bench inverters ahead of each shapes the PWL ramp.

.subckt replica_q in out vbench vss
xbuf in  mid vbench vss input_buffer
xn   out mid vss    vss    sg13_hv_nmos w=0.6u l=0.6u
xp   out mid vbench vbench sg13_hv_pmos w=1.2u l=0.5u
cq   out vss 35f
.ends replica_q

.subckt replica_b in out vbench vss
xbuf in  mid vbench vss input_buffer
xn   out mid vss    vss    sg13_hv_nmos w=0.3u l=0.6u
xp   out mid vbench vbench sg13_hv_pmos w=0.3u l=0.5u
cb   out vss 5f
.ends replica_b

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* The drivers invert, so each PWL is the inverse of its node. WLEN is high
* from 2 to 8, 12 to 18, 22 to 28 and 32 to 38 ns.
*   writes 1 and 2: both replicas start cleared and flip, B before Q and
*                   R0 after R1, as in a write
*   write 3:        R1 is left written by write 2, R0 is cleared and flips
*   write 4:        R0 is left written by write 3, R1 is cleared and flips
* Clears come at 10, 20 (R0 only) and 30 ns (R1 only).

vin_wlen wlen_in 0 pwl(0 0 2n 0 2.2n {vdd} 8n {vdd} 8.2n 0 12n 0 12.2n {vdd} 18n {vdd} 18.2n 0
+                      22n 0 22.2n {vdd} 28n {vdd} 28.2n 0 32n 0 32.2n {vdd} 38n {vdd} 38.2n 0)
vin_r1q  r1q_in  0 pwl(0 {vdd} 2.8n {vdd} 3.8n 0 10n 0 10.5n {vdd} 12.8n {vdd} 13.8n 0
+                      30n 0 30.5n {vdd} 32.8n {vdd} 33.8n 0)
vin_r1b  r1b_in  0 pwl(0 0 2.5n 0 3n {vdd} 10n {vdd} 10.5n 0 12.5n 0 13n {vdd}
+                      30n {vdd} 30.5n 0 32.5n 0 33n {vdd})
vin_r0q  r0q_in  0 pwl(0 0 3.1n 0 4.1n {vdd} 10n {vdd} 10.5n 0 13.1n 0 14.1n {vdd}
+                      20n {vdd} 20.5n 0 23.1n 0 24.1n {vdd})
vin_r0b  r0b_in  0 pwl(0 {vdd} 2.8n {vdd} 3.3n 0 10n 0 10.5n {vdd} 12.8n {vdd} 13.3n 0
+                      20n 0 20.5n {vdd} 22.8n {vdd} 23.3n 0)

xin_wlen wlen_in wlen vbench 0 input_buffer
xdrv_r1q r1q_in  r1q  vbench 0 replica_q
xdrv_r1b r1b_in  r1b  vbench 0 replica_b
xdrv_r0q r0q_in  r0q  vbench 0 replica_q
xdrv_r0b r0b_in  r0b  vbench 0 replica_b

xdut wlen r1q r1b r0q r0b done vdd 0 completion
cdone done 0 5f

* ------------------------------------------------------------------------------
* Trip points
* ------------------------------------------------------------------------------
* A second detector sees one slow ramp on all four replica inputs. Every
* detector is a static inverter, so one rising ramp gives each trip point.

vsweep sweep 0 pwl(0 0 40n {vdd})
xtrip 0 sweep sweep sweep sweep tripdone vdd 0 completion

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.tran 10p 40n

.control
set num_threads=1
save vdd wlen r1q r1b r0q r0b done sweep
save xtrip.r1qh xtrip.r0bh xtrip.r1bl xtrip.r0ql xtrip.r1ql xtrip.r0qh
run

let vsup  = v(vdd)[0]
let vhalf = 0.5*vsup
let vlow  = 0.1*vsup
let vhigh = 0.9*vsup

* ------------------------------------------------------------------------------
* Trip points
* ------------------------------------------------------------------------------

foreach node r1qh r0bh r1bl r0ql r1ql r0qh
  meas tran trip_{$node} find v(sweep) when v(xtrip.{$node})=$&vhalf fall=1
end
echo "completion_trip_r1q_high_v = $&trip_r1qh"
echo "completion_trip_r0b_high_v = $&trip_r0bh"
echo "completion_trip_r1b_low_v = $&trip_r1bl"
echo "completion_trip_r0q_low_v = $&trip_r0ql"
echo "completion_trip_r1q_cleared_v = $&trip_r1ql"
echo "completion_trip_r0q_cleared_v = $&trip_r0qh"

* ------------------------------------------------------------------------------
* Writes 1 and 2
* ------------------------------------------------------------------------------
* The delay runs from the last replica node past 90% of its swing to done
* rising through half supply. Both writes are printed under one name, and a
* write in which done stays low prints no delay.

let done_writes = 0
foreach w 1 2
  let t_start = ($w - 1)*10e-9 + 2e-9
  let t_stop  = t_start + 6e-9
  meas tran r1q_90_{$w} when v(r1q)=$&vhigh rise=1 from=$&t_start to=$&t_stop
  meas tran r1b_90_{$w} when v(r1b)=$&vlow  fall=1 from=$&t_start to=$&t_stop
  meas tran r0q_90_{$w} when v(r0q)=$&vlow  fall=1 from=$&t_start to=$&t_stop
  meas tran r0b_90_{$w} when v(r0b)=$&vhigh rise=1 from=$&t_start to=$&t_stop
  meas tran done_peak_{$w} max v(done) from=$&t_start to=$&t_stop
  let peak = done_peak_{$w}
  if peak > vhalf
    meas tran done_{$w} when v(done)=$&vhalf rise=1 from=$&t_start to=$&t_stop
    let last = max(max(r1q_90_{$w}, r1b_90_{$w}), max(r0q_90_{$w}, r0b_90_{$w}))
    let delay_ns = (done_{$w} - last)*1e9
    echo "completion_done_delay_ns = $&delay_ns"
    let done_writes = done_writes + 1
  else
    echo "done did not rise in write $w: no completion_done_delay_ns"
  end
end
echo "completion_done_writes = $&done_writes"

* ------------------------------------------------------------------------------
* Writes 3 and 4, one replica not cleared
* ------------------------------------------------------------------------------

meas tran done_stale_r1 max v(done) from=22n to=28.2n
meas tran done_stale_r0 max v(done) from=32n to=38.2n
let stale_max = max(done_stale_r1, done_stale_r0)
echo "completion_wrong_state_done_v = $&stale_max"
.endc

.end
