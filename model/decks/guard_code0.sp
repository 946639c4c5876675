* ==============================================================================
* guard_code0.sp    guard delay at code 0, two writes
* ==============================================================================

.include input_buffer.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}

* ------------------------------------------------------------------------------
* Write sequencer
* ------------------------------------------------------------------------------
* The sequencer of benches/guard.sp: run, wlen and done as the control block
* makes them, and the control's end latch as the load of wl_end.

.subckt bench_sequencer ck ready flipped wl_end wlen done run vbench
xelp  endlb ck      vbench vbench sg13_hv_pmos w=0.6u l=0.5u      $ control's end latch: reset, beats the long keeper
xeln1 endlb wl_end  el     0      sg13_hv_nmos w=2u   l=0.6u      $ set by wl_end, the load wl_end sees
xeln2 el    ck      0      0      sg13_hv_nmos w=2u   l=0.6u      $ set, clocked as in the control
xein  endl  endlb   0      0      sg13_hv_nmos w=0.3u l=0.6u      $ keeper forward, minimum
xeip  endl  endlb   vbench vbench sg13_hv_pmos w=0.6u l=0.5u      $ keeper forward, minimum
xefn  endlb endl    0      0      sg13_hv_nmos w=0.3u l=3u        $ weak keeper, set and reset win
xefp  endlb endl    vbench vbench sg13_hv_pmos w=0.3u l=3u        $ weak keeper, set and reset win

* wlen
xwan1 wlenb ready   wa     0      sg13_hv_nmos w=2u   l=0.6u      $ NAND2 of ready and endlb, WLEN rise
xwan2 wa    endlb   0      0      sg13_hv_nmos w=2u   l=0.6u      $ NAND2, falls with wl_end
xwap1 wlenb ready   vbench vbench sg13_hv_pmos w=1u   l=0.5u      $ NAND2 pull-up, not timed
xwap2 wlenb endlb   vbench vbench sg13_hv_pmos w=2u   l=0.5u      $ wl_end to WLEN falling
xwln  wlen  wlenb   0      0      sg13_hv_nmos w=1u   l=0.6u      $ drives the guard delay's wlen
xwlp  wlen  wlenb   vbench vbench sg13_hv_pmos w=2u   l=0.5u      $ drives the guard delay's wlen

* done
xdan1 doneb flipped da     0      sg13_hv_nmos w=1u   l=0.6u      $ NAND2 of flipped and wlen
xdan2 da    wlen    0      0      sg13_hv_nmos w=1u   l=0.6u      $ NAND2, done falls as WLEN resets
xdap1 doneb flipped vbench vbench sg13_hv_pmos w=1u   l=0.5u      $ NAND2 pull-up
xdap2 doneb wlen    vbench vbench sg13_hv_pmos w=1u   l=0.5u      $ NAND2 pull-up
xdln  done  doneb   0      0      sg13_hv_nmos w=1u   l=0.6u      $ drives done into the guard delay
xdlp  done  doneb   vbench vbench sg13_hv_pmos w=2u   l=0.5u      $ done rising, the timed edge

* run
xcan1 ckend ck      ca     0      sg13_hv_nmos w=1u   l=0.6u      $ NAND2 of ck and endlb
xcan2 ca    endlb   0      0      sg13_hv_nmos w=1u   l=0.6u      $ NAND2
xcap1 ckend ck      vbench vbench sg13_hv_pmos w=1u   l=0.5u      $ NAND2 pull-up
xcap2 ckend endlb   vbench vbench sg13_hv_pmos w=1u   l=0.5u      $ NAND2 pull-up
xl1n  late1 wlen    0      0      sg13_hv_nmos w=0.3u l=0.6u      $ three inverters delay wlen
xl1p  late1 wlen    vbench vbench sg13_hv_pmos w=0.6u l=0.5u      $ three inverters delay wlen
xl2n  late2 late1   0      0      sg13_hv_nmos w=0.3u l=0.6u      $ three inverters delay wlen
xl2p  late2 late1   vbench vbench sg13_hv_pmos w=0.6u l=0.5u      $ three inverters delay wlen
xl3n  lateb late2   0      0      sg13_hv_nmos w=0.3u l=0.6u      $ three inverters delay wlen
xl3p  lateb late2   vbench vbench sg13_hv_pmos w=0.6u l=0.5u      $ three inverters delay wlen
xran1 run   ckend   ra     0      sg13_hv_nmos w=1u   l=0.6u      $ NAND2 gives run, the bias enable
xran2 ra    lateb   0      0      sg13_hv_nmos w=1u   l=0.6u      $ NAND2
xrap1 run   ckend   vbench vbench sg13_hv_pmos w=1u   l=0.5u      $ NAND2 pull-up
xrap2 run   lateb   vbench vbench sg13_hv_pmos w=1u   l=0.5u      $ NAND2 pull-up
.ends bench_sequencer

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* As in benches/guard.sp: CLK rises at 1 and 21 ns, the replica bitline is
* ready 1.5 ns after CLK and both replicas have flipped 3 ns after it.

vin_clk   clk_in     0 pwl(0 0 1n 0 1.2n {vdd} 11n {vdd} 11.2n 0 21n 0 21.2n {vdd} 31n {vdd} 31.2n 0)
vin_ready ready_in   0 pwl(0 0 2.5n 0 2.7n {vdd} 11n {vdd} 11.2n 0 22.5n 0 22.7n {vdd} 31n {vdd} 31.2n 0)
vin_flip  flipped_in 0 pwl(0 0 4n 0 4.2n {vdd} 12n {vdd} 12.2n 0 24n 0 24.2n {vdd} 32n {vdd} 32.2n 0)

xin_clk   clk_in     ck      vbench 0 input_buffer
xin_ready ready_in   ready   vbench 0 input_buffer
xin_flip  flipped_in flipped vbench 0 input_buffer

* ------------------------------------------------------------------------------
* Code 0
* ------------------------------------------------------------------------------

xs0 ck ready flipped wl_end0 wlen0 done0 run0 vbench bench_sequencer
xg0 done0 wlen0 run0 0 0 0 wl_end0 vdd 0 guard_delay

* ------------------------------------------------------------------------------
* Sequencers of the other codes
* ------------------------------------------------------------------------------
* The guard bench's input buffers drive eight sequencers. Without these seven
* code 0 read 18 ps short at tt, because done rose faster. Their wl_end is
* held low, so they load the buffers as the bench's copies do up to code 0's
* wl_end and again from CLK falling.

xs1 ck ready flipped 0 wlen1 done1 run1 vbench bench_sequencer
xs2 ck ready flipped 0 wlen2 done2 run2 vbench bench_sequencer
xs3 ck ready flipped 0 wlen3 done3 run3 vbench bench_sequencer
xs4 ck ready flipped 0 wlen4 done4 run4 vbench bench_sequencer
xs5 ck ready flipped 0 wlen5 done5 run5 vbench bench_sequencer
xs6 ck ready flipped 0 wlen6 done6 run6 vbench bench_sequencer
xs7 ck ready flipped 0 wlen7 done7 run7 vbench bench_sequencer

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* The step is held by the truncation error (trtol=1) and may reach 100 ps
* between edges, which takes a fifth of the time of the guard bench's 5 ps
* maximum step for the same delay within 1 ps at tt.
.option itl1=500 trtol=1
.tran 5p 34n 0 100p

.control
set num_threads=1
save vdd done0 wl_end0
run

let vhalf = v(vdd)[0]/2

* both writes under one name, so that each is judged
meas tran code0_write1 trig v(done0) val=$&vhalf rise=1 targ v(wl_end0) val=$&vhalf rise=1
meas tran code0_write2 trig v(done0) val=$&vhalf rise=2 targ v(wl_end0) val=$&vhalf rise=2
let first_ns  = code0_write1*1e9
let second_ns = code0_write2*1e9
echo "guard_code0_ns = $&first_ns"
echo "guard_code0_ns = $&second_ns"
.endc

.end
