* ==============================================================================
* completion_writes.sp    detector delay in two plain writes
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
* The drivers of benches/completion_alone.sp: Q by a copy of INV2 into the
* 35 fF data-like load, B by a copy of INV1 into the INV2 gate, each behind
* a pair of bench inverters that shape the PWL ramp.

.subckt replica_q in out vbench vss
xbuf in  mid vbench vss input_buffer
xn   out mid vss    vss    sg13_hv_nmos w=0.6u l=0.6u  $ INV2's NMOS
xp   out mid vbench vbench sg13_hv_pmos w=1.2u l=0.5u  $ INV2's PMOS
cq   out vss 35f
.ends replica_q

.subckt replica_b in out vbench vss
xbuf in  mid vbench vss input_buffer
xn   out mid vss    vss    sg13_hv_nmos w=0.3u l=0.6u  $ INV1's NMOS
xp   out mid vbench vbench sg13_hv_pmos w=0.3u l=0.5u  $ INV1's PMOS
cb   out vss 5f
.ends replica_b

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* The first two writes of benches/completion_alone.sp: WLEN is high from 2 to
* 8 and 12 to 18 ns, both replicas start cleared and flip, B before Q and R0
* after R1, and both are cleared at 10 ns.

vin_wlen wlen_in 0 pwl(0 0 2n 0 2.2n {vdd} 8n {vdd} 8.2n 0 12n 0 12.2n {vdd} 18n {vdd} 18.2n 0)
vin_r1q  r1q_in  0 pwl(0 {vdd} 2.8n {vdd} 3.8n 0 10n 0 10.5n {vdd} 12.8n {vdd} 13.8n 0)
vin_r1b  r1b_in  0 pwl(0 0 2.5n 0 3n {vdd} 10n {vdd} 10.5n 0 12.5n 0 13n {vdd})
vin_r0q  r0q_in  0 pwl(0 0 3.1n 0 4.1n {vdd} 10n {vdd} 10.5n 0 13.1n 0 14.1n {vdd})
vin_r0b  r0b_in  0 pwl(0 {vdd} 2.8n {vdd} 3.3n 0 10n 0 10.5n {vdd} 12.8n {vdd} 13.3n 0)

xin_wlen wlen_in wlen vbench 0 input_buffer
xdrv_r1q r1q_in  r1q  vbench 0 replica_q
xdrv_r1b r1b_in  r1b  vbench 0 replica_b
xdrv_r0q r0q_in  r0q  vbench 0 replica_q
xdrv_r0b r0b_in  r0b  vbench 0 replica_b

xdut wlen r1q r1b r0q r0b done vdd 0 completion
cdone done 0 5f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.tran 10p 20n

.control
set num_threads=1
save vdd wlen r1q r1b r0q r0b done
run

let vsup  = v(vdd)[0]
let vhalf = 0.5*vsup
let vlow  = 0.1*vsup
let vhigh = 0.9*vsup

* last replica node past 90% of its swing to done rising through half
* supply, both writes under one name
foreach w 1 2
  let t_start = ($w - 1)*10e-9 + 2e-9
  let t_stop  = t_start + 6e-9
  meas tran r1q_90_{$w} when v(r1q)=$&vhigh rise=1 from=$&t_start to=$&t_stop
  meas tran r1b_90_{$w} when v(r1b)=$&vlow  fall=1 from=$&t_start to=$&t_stop
  meas tran r0q_90_{$w} when v(r0q)=$&vlow  fall=1 from=$&t_start to=$&t_stop
  meas tran r0b_90_{$w} when v(r0b)=$&vhigh rise=1 from=$&t_start to=$&t_stop
  meas tran done_{$w}   when v(done)=$&vhalf rise=1 from=$&t_start to=$&t_stop
  let last = max(max(r1q_90_{$w}, r1b_90_{$w}), max(r0q_90_{$w}, r0b_90_{$w}))
  let delay_ns = (done_{$w} - last)*1e9
  echo "completion_done_delay_ns = $&delay_ns"
end
.endc

.end
