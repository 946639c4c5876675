* ==============================================================================
* guard.sp    guard delay over all codes, two writes
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Each code instance has its own ammeter so that bias, energy and idle
* current are read per instance. Input buffers and output loads sit on the
* bench supply.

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
* Bench cells
* ------------------------------------------------------------------------------

.subckt bench_buffer in out vbench
xp1 mid in  vbench vbench sg13_hv_pmos w=1u l=0.5u
xn1 mid in  0      0      sg13_hv_nmos w=0.5u l=0.6u
xp2 out mid vbench vbench sg13_hv_pmos w=2u l=0.5u
xn2 out mid 0      0      sg13_hv_nmos w=1u l=0.6u
.ends bench_buffer

* next stage, about two gate loads of the end latch
.subckt bench_load in vbench
xp out in vbench vbench sg13_hv_pmos w=1u l=0.5u
xn out in 0      0      sg13_hv_nmos w=1u l=0.6u
.ends bench_load

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Two writes 20 ns apart. run (blen) rises 1 ns after CLK and falls once
* WLEN and the replica word line are low. done rises about 2.8 ns after
* WLEN, and falls after WLEN falls as the armed latch resets. WLEN is ended
* at 9.5 ns, so every code returns from the same state.

vrun  run_s  0 pwl(0 0  1n 0  1.2n {vdd}  10n {vdd}  10.2n 0  21n 0  21.2n {vdd}  30n {vdd}  30.2n 0)
vwlen wlen_s 0 pwl(0 0  2n 0  2.2n {vdd}  9.5n {vdd}  9.7n 0  22n 0  22.2n {vdd}  29.5n {vdd}  29.7n 0)
vdone done_s 0 pwl(0 0  5n 0  5.2n {vdd}  9.8n {vdd}  10n 0   25n 0  25.2n {vdd}  29.8n {vdd}  30n 0)

* ------------------------------------------------------------------------------
* Eight codes
* ------------------------------------------------------------------------------

xbr0 run_s run0 vbench bench_buffer
xbw0 wlen_s wlen0 vbench bench_buffer
xbd0 done_s done0 vbench bench_buffer
xg0 done0 wlen0 run0 0 0 0 wl_end0 vdd0 0 guard_delay
xl0 wl_end0 vbench bench_load

xbr1 run_s run1 vbench bench_buffer
xbw1 wlen_s wlen1 vbench bench_buffer
xbd1 done_s done1 vbench bench_buffer
xg1 done1 wlen1 run1 vdd1 0 0 wl_end1 vdd1 0 guard_delay
xl1 wl_end1 vbench bench_load

xbr2 run_s run2 vbench bench_buffer
xbw2 wlen_s wlen2 vbench bench_buffer
xbd2 done_s done2 vbench bench_buffer
xg2 done2 wlen2 run2 0 vdd2 0 wl_end2 vdd2 0 guard_delay
xl2 wl_end2 vbench bench_load

xbr3 run_s run3 vbench bench_buffer
xbw3 wlen_s wlen3 vbench bench_buffer
xbd3 done_s done3 vbench bench_buffer
xg3 done3 wlen3 run3 vdd3 vdd3 0 wl_end3 vdd3 0 guard_delay
xl3 wl_end3 vbench bench_load

xbr4 run_s run4 vbench bench_buffer
xbw4 wlen_s wlen4 vbench bench_buffer
xbd4 done_s done4 vbench bench_buffer
xg4 done4 wlen4 run4 0 0 vdd4 wl_end4 vdd4 0 guard_delay
xl4 wl_end4 vbench bench_load

xbr5 run_s run5 vbench bench_buffer
xbw5 wlen_s wlen5 vbench bench_buffer
xbd5 done_s done5 vbench bench_buffer
xg5 done5 wlen5 run5 vdd5 0 vdd5 wl_end5 vdd5 0 guard_delay
xl5 wl_end5 vbench bench_load

xbr6 run_s run6 vbench bench_buffer
xbw6 wlen_s wlen6 vbench bench_buffer
xbd6 done_s done6 vbench bench_buffer
xg6 done6 wlen6 run6 0 vdd6 vdd6 wl_end6 vdd6 0 guard_delay
xl6 wl_end6 vbench bench_load

xbr7 run_s run7 vbench bench_buffer
xbw7 wlen_s wlen7 vbench bench_buffer
xbd7 done_s done7 vbench bench_buffer
xg7 done7 wlen7 run7 vdd7 vdd7 vdd7 wl_end7 vdd7 0 guard_delay
xl7 wl_end7 vbench bench_load

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* More Newton iterations: the rppd string and the held latches make the first
* operating point slow to converge at sf_cold.
.option itl1=500
.tran 5p 80n

.control
set num_threads=1
save vdd done0 done1 done2 done3 done4 done5 done6 done7
save wl_end0 wl_end1 wl_end2 wl_end3 wl_end4 wl_end5 wl_end6 wl_end7
save xg0.x xg1.x xg2.x xg3.x xg4.x xg5.x xg6.x xg7.x xg7.vbn
save vm0#branch vm1#branch vm2#branch vm3#branch vm4#branch vm5#branch vm6#branch vm7#branch
run

let vsup  = v(vdd)[0]
let vhalf = vsup/2

* delay of each code, both writes
let diffmax = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran code{$k}_write1 trig v(done{$k}) val=$&vhalf rise=1 targ v(wl_end{$k}) val=$&vhalf rise=1
  meas tran code{$k}_write2 trig v(done{$k}) val=$&vhalf rise=2 targ v(wl_end{$k}) val=$&vhalf rise=2
  let first_ns  = code{$k}_write1*1e9
  let second_ns = code{$k}_write2*1e9
  let diffmax = max(diffmax, abs(second_ns - first_ns))
  echo "guard_code{$k}_ns = $&first_ns"
  echo "guard_code{$k}_w2_ns = $&second_ns"
end
echo "guard_write_diff_max_ns = $&diffmax"

* rest state before the second write
let xmin   = vsup
let endmax = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran x{$k}_rest   find v(xg{$k}.x) at=19.5n
  meas tran end{$k}_rest find v(wl_end{$k}) at=19.5n
  let xmin   = min(xmin, x{$k}_rest)
  let endmax = max(endmax, end{$k}_rest)
end
meas tran vbn_rest find v(xg7.vbn) at=19.5n
let xmin_frac = xmin/vsup
echo "guard_rest_x_min_frac = $&xmin_frac"
echo "guard_rest_wl_end_max_v = $&endmax"
echo "guard_rest_vbn_v = $&vbn_rest"

* Bias before done, energy per write, and idle current per instance. The
* idle window starts 40 ns after run falls, once the upper rppd part has
* recharged to VDD (time constant about 3 ns).
let idlemax = 0
let biassum = 0
foreach k 0 1 2 3 4 5 6 7
  let isup{$k} = i(vm{$k})
  meas tran bias{$k}   avg isup{$k} from=4n to=4.9n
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
