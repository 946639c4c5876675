* ==============================================================================
* guard.sp    guard delay over all codes, two writes
* ==============================================================================

.include input_buffer.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Each code instance has its own ammeter, so that bias, energy and idle
* current are read per instance. The input buffers and the sequencers sit on
* the bench supply.

vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}
vm0 vdd vdd0 0
vm1 vdd vdd1 0
vm2 vdd vdd2 0
vm3 vdd vdd3 0
vm4 vdd vdd4 0
vm5 vdd vdd5 0
vm6 vdd vdd6 0
vm7 vdd vdd7 0

* ------------------------------------------------------------------------------
* Write sequencer
* ------------------------------------------------------------------------------
* The write sequence of the control block, one copy per code, so that each
* instance is ended by its own wl_end:
*   run  = (ck AND endlb) OR wlen three gates later, as BLEN held by the
*          replica word line
*   wlen = rbl_ready AND endlb, with rbl_ready taken as ready
*   done = flipped AND wlen, falling as WLEN resets the armed latch
* endlb is precharged while ck is low and pulled low by wl_end, with the
* devices of the control's end latch, so wl_end sees its real load.

.subckt bench_sequencer ck ready flipped wl_end wlen done run vbench
xelp  endlb ck      vbench vbench sg13_hv_pmos w=0.6u l=0.5u
xeln1 endlb wl_end  el     0      sg13_hv_nmos w=2u   l=0.6u
xeln2 el    ck      0      0      sg13_hv_nmos w=2u   l=0.6u
xein  endl  endlb   0      0      sg13_hv_nmos w=0.3u l=0.6u
xeip  endl  endlb   vbench vbench sg13_hv_pmos w=0.6u l=0.5u
xefn  endlb endl    0      0      sg13_hv_nmos w=0.3u l=3u
xefp  endlb endl    vbench vbench sg13_hv_pmos w=0.3u l=3u

* wlen
xwan1 wlenb ready   wa     0      sg13_hv_nmos w=2u   l=0.6u
xwan2 wa    endlb   0      0      sg13_hv_nmos w=2u   l=0.6u
xwap1 wlenb ready   vbench vbench sg13_hv_pmos w=1u   l=0.5u
xwap2 wlenb endlb   vbench vbench sg13_hv_pmos w=2u   l=0.5u
xwln  wlen  wlenb   0      0      sg13_hv_nmos w=1u   l=0.6u
xwlp  wlen  wlenb   vbench vbench sg13_hv_pmos w=2u   l=0.5u

* done
xdan1 doneb flipped da     0      sg13_hv_nmos w=1u   l=0.6u
xdan2 da    wlen    0      0      sg13_hv_nmos w=1u   l=0.6u
xdap1 doneb flipped vbench vbench sg13_hv_pmos w=1u   l=0.5u
xdap2 doneb wlen    vbench vbench sg13_hv_pmos w=1u   l=0.5u
xdln  done  doneb   0      0      sg13_hv_nmos w=1u   l=0.6u
xdlp  done  doneb   vbench vbench sg13_hv_pmos w=2u   l=0.5u

* run
xcan1 ckend ck      ca     0      sg13_hv_nmos w=1u   l=0.6u
xcan2 ca    endlb   0      0      sg13_hv_nmos w=1u   l=0.6u
xcap1 ckend ck      vbench vbench sg13_hv_pmos w=1u   l=0.5u
xcap2 ckend endlb   vbench vbench sg13_hv_pmos w=1u   l=0.5u
xl1n  late1 wlen    0      0      sg13_hv_nmos w=0.3u l=0.6u
xl1p  late1 wlen    vbench vbench sg13_hv_pmos w=0.6u l=0.5u
xl2n  late2 late1   0      0      sg13_hv_nmos w=0.3u l=0.6u
xl2p  late2 late1   vbench vbench sg13_hv_pmos w=0.6u l=0.5u
xl3n  lateb late2   0      0      sg13_hv_nmos w=0.3u l=0.6u
xl3p  lateb late2   vbench vbench sg13_hv_pmos w=0.6u l=0.5u
xran1 run   ckend   ra     0      sg13_hv_nmos w=1u   l=0.6u
xran2 ra    lateb   0      0      sg13_hv_nmos w=1u   l=0.6u
xrap1 run   ckend   vbench vbench sg13_hv_pmos w=1u   l=0.5u
xrap2 run   lateb   vbench vbench sg13_hv_pmos w=1u   l=0.5u
.ends bench_sequencer

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Two writes, with CLK rising at 1 and 21 ns. The replica bitline is taken as
* ready 1.5 ns after CLK and both replica cells as flipped 3 ns after it, so
* that done comes earlier than at any corner of the replica bench and the
* bias has less time to settle than in a write. Both stay high until 1 ns
* after CLK falls, as in a write that the clock would end.

vin_clk   clk_in     0 pwl(0 0 1n 0 1.2n {vdd} 11n {vdd} 11.2n 0 21n 0 21.2n {vdd} 31n {vdd} 31.2n 0)
vin_ready ready_in   0 pwl(0 0 2.5n 0 2.7n {vdd} 11n {vdd} 11.2n 0 22.5n 0 22.7n {vdd} 31n {vdd} 31.2n 0)
vin_flip  flipped_in 0 pwl(0 0 4n 0 4.2n {vdd} 12n {vdd} 12.2n 0 24n 0 24.2n {vdd} 32n {vdd} 32.2n 0)

xin_clk   clk_in     ck      vbench 0 input_buffer
xin_ready ready_in   ready   vbench 0 input_buffer
xin_flip  flipped_in flipped vbench 0 input_buffer

* ------------------------------------------------------------------------------
* Eight codes
* ------------------------------------------------------------------------------

xs0 ck ready flipped wl_end0 wlen0 done0 run0 vbench bench_sequencer
xg0 done0 wlen0 run0 0 0 0 wl_end0 vdd0 0 guard_delay

xs1 ck ready flipped wl_end1 wlen1 done1 run1 vbench bench_sequencer
xg1 done1 wlen1 run1 vdd1 0 0 wl_end1 vdd1 0 guard_delay

xs2 ck ready flipped wl_end2 wlen2 done2 run2 vbench bench_sequencer
xg2 done2 wlen2 run2 0 vdd2 0 wl_end2 vdd2 0 guard_delay

xs3 ck ready flipped wl_end3 wlen3 done3 run3 vbench bench_sequencer
xg3 done3 wlen3 run3 vdd3 vdd3 0 wl_end3 vdd3 0 guard_delay

xs4 ck ready flipped wl_end4 wlen4 done4 run4 vbench bench_sequencer
xg4 done4 wlen4 run4 0 0 vdd4 wl_end4 vdd4 0 guard_delay

xs5 ck ready flipped wl_end5 wlen5 done5 run5 vbench bench_sequencer
xg5 done5 wlen5 run5 vdd5 0 vdd5 wl_end5 vdd5 0 guard_delay

xs6 ck ready flipped wl_end6 wlen6 done6 run6 vbench bench_sequencer
xg6 done6 wlen6 run6 0 vdd6 vdd6 wl_end6 vdd6 0 guard_delay

xs7 ck ready flipped wl_end7 wlen7 done7 run7 vbench bench_sequencer
xg7 done7 wlen7 run7 vdd7 vdd7 vdd7 wl_end7 vdd7 0 guard_delay

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* More Newton iterations: the rppd string and the held latches make the first
* operating point slow to converge at sf_cold.
.option itl1=500

* A 50 ps step cap moved every code's delay by less than 7 ps at tt against
* 5 ps, in a tenth of the time.
.tran 5p 80n 0 50p

.control
set num_threads=1
save vdd ck done0 done1 done2 done3 done4 done5 done6 done7
save wl_end0 wl_end1 wl_end2 wl_end3 wl_end4 wl_end5 wl_end6 wl_end7
save wlen0 wlen1 wlen2 wlen3 wlen4 wlen5 wlen6 wlen7
save run0 run1 run2 run3 run4 run5 run6 run7
save xg0.x xg1.x xg2.x xg3.x xg4.x xg5.x xg6.x xg7.x
save xg0.vbn xg1.vbn xg2.vbn xg3.vbn xg4.vbn xg5.vbn xg6.vbn xg7.vbn
save vm0#branch vm1#branch vm2#branch vm3#branch vm4#branch vm5#branch vm6#branch vm7#branch
run

let vsup  = v(vdd)[0]
let vhalf = vsup/2

* ------------------------------------------------------------------------------
* Delay of each code, both writes
* ------------------------------------------------------------------------------
* Both writes are printed under one name, so that each is judged.

let diffmax = 0
let wl_end_to_wlen_max = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran code{$k}_write1 trig v(done{$k}) val=$&vhalf rise=1 targ v(wl_end{$k}) val=$&vhalf rise=1
  meas tran code{$k}_write2 trig v(done{$k}) val=$&vhalf rise=2 targ v(wl_end{$k}) val=$&vhalf rise=2
  meas tran end{$k}_wlen1 trig v(wl_end{$k}) val=$&vhalf rise=1 targ v(wlen{$k}) val=$&vhalf fall=1
  meas tran end{$k}_wlen2 trig v(wl_end{$k}) val=$&vhalf rise=2 targ v(wlen{$k}) val=$&vhalf fall=2
  let first_ns  = code{$k}_write1*1e9
  let second_ns = code{$k}_write2*1e9
  let diffmax = max(diffmax, abs(second_ns - first_ns))
  let wl_end_to_wlen_max = max(wl_end_to_wlen_max, max(end{$k}_wlen1, end{$k}_wlen2)*1e9)
  echo "guard_code{$k}_ns = $&first_ns"
  echo "guard_code{$k}_ns = $&second_ns"
end
echo "guard_write_diff_max_ns = $&diffmax"
meas tran run_to_done trig v(run0) val=$&vhalf rise=1 targ v(done0) val=$&vhalf rise=1
let run_to_done_ns = run_to_done*1e9
echo "guard_run_to_done_ns = $&run_to_done_ns"
echo "guard_wl_end_to_wlen_fall_max_ns = $&wl_end_to_wlen_max"

* ------------------------------------------------------------------------------
* Rest state before the second write
* ------------------------------------------------------------------------------

let xmin   = vsup
let endmax = 0
let runmax = 0
let vbnmax = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran x{$k}_rest   find v(xg{$k}.x)   at=20.5n
  meas tran end{$k}_rest find v(wl_end{$k}) at=20.5n
  meas tran run{$k}_rest find v(run{$k})    at=20.5n
  meas tran vbn{$k}_rest find v(xg{$k}.vbn) at=20.5n
  let xmin   = min(xmin, x{$k}_rest)
  let endmax = max(endmax, end{$k}_rest)
  let runmax = max(runmax, run{$k}_rest)
  let vbnmax = max(vbnmax, vbn{$k}_rest)
end
let xmin_frac = xmin/vsup
echo "guard_rest_x_min_frac = $&xmin_frac"
echo "guard_rest_wl_end_max_v = $&endmax"
echo "guard_rest_run_max_v = $&runmax"
echo "guard_rest_vbn_max_v = $&vbnmax"

* ------------------------------------------------------------------------------
* Bias, energy and idle current
* ------------------------------------------------------------------------------
* The bias is read between WLEN rising and done. The idle window starts about 40 ns after
* run falls, once the upper rppd part has recharged to VDD (time constant
* about 3 ns).

let idlemax = 0
let biassum = 0
foreach k 0 1 2 3 4 5 6 7
  let isup{$k} = i(vm{$k})
  meas tran bias{$k}   avg isup{$k} from=3.7n to=4.2n
  meas tran charge{$k} integ isup{$k} from=0.5n to=20.5n
  meas tran idle{$k}   avg isup{$k} from=70n to=80n
  let biassum = biassum + bias{$k}
  let energy_pj = charge{$k}*vsup*1e12
  echo "guard_energy_code{$k}_pj = $&energy_pj"
  let idlemax = max(idlemax, abs(idle{$k}))
end
let bias_ua = biassum/8*1e6
let idle_na = idlemax*1e9
echo "guard_bias_ua = $&bias_ua"
echo "guard_idle_na = $&idle_na"
.endc

.end
