* ==============================================================================
* end_path.sp    word line edges through control and decoder
* ==============================================================================

.include input_buffer.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd     vdd     0 {vdd}
vbench  vbench  0 {vdd}
vss     vss     0 0

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* CLK rises at 2 ns. wl_end stands in for the guard delay's output: it rises
* 7 ns after the rising edge and returns 2 ns later, 1 ns before CLK falls.
* It comes this late so that a slow word line has risen fully first.
*
* One write is enough. CLK is low in the operating point, so the latches
* follow their inputs, the end latch is precharged and the replicas are
* cleared, and the cells are set to hold 0 below, as a write leaves them. At
* tt the three figures were within 4 ps of those of a second write. Left to
* the operating point, the cells' state depends on how it is found, and the
* edge came out 10 ps longer after a transient operating point.

vin_clk  clk_in  0 pwl(0 0 2n 0 2.2n {vdd} 12n {vdd} 12.2n 0)
vin_end  end_in  0 pwl(0 0 9n 0 9.2n {vdd} 11n {vdd} 11.2n 0)
vin_en   en_in   0 {vdd}
vin_low  low_in  0 0

xin_clk  clk_in  clk    vbench 0 input_buffer
xin_end  end_in  wl_end vbench 0 input_buffer
xin_en   en_in   en     vbench 0 input_buffer
xin_we   en_in   we     vbench 0 input_buffer
xin_a0   low_in  a0     vbench 0 input_buffer
xin_a1   low_in  a1     vbench 0 input_buffer
xin_a2   low_in  a2     vbench 0 input_buffer
xin_a3   low_in  a3     vbench 0 input_buffer
xin_d    low_in  dlow   vbench 0 input_buffer

* ------------------------------------------------------------------------------
* Control, decoder and replica column
* ------------------------------------------------------------------------------

xcontrol clk en we a0 a1 a2 a3
+ dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow
+ wl_end rwwl rbl1 aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ wlen wlenb blen rden rdenb clear run vdd vss control

xdecoder aq0 aq1 aq2 aq3 wlenb rdenb
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vdd vss row_decoder

xrep      wlenb rbl1 rbl0 clear r1q r1b r0q r0b rwwl vdd vss replica_column
xwrite_r1 vdd blen rbl1 vdd vss write_driver
xwrite_r0 vss blen rbl0 vdd vss write_driver

* ------------------------------------------------------------------------------
* Word line 0 and its sixteen cells
* ------------------------------------------------------------------------------

cwire_wwl0 wwl0 vss 30f
xw0  vss wwl0 vss vdd vss wq0  wa0  wb0  vdd vss bitcell
xw1  vss wwl0 vss vdd vss wq1  wa1  wb1  vdd vss bitcell
xw2  vss wwl0 vss vdd vss wq2  wa2  wb2  vdd vss bitcell
xw3  vss wwl0 vss vdd vss wq3  wa3  wb3  vdd vss bitcell
xw4  vss wwl0 vss vdd vss wq4  wa4  wb4  vdd vss bitcell
xw5  vss wwl0 vss vdd vss wq5  wa5  wb5  vdd vss bitcell
xw6  vss wwl0 vss vdd vss wq6  wa6  wb6  vdd vss bitcell
xw7  vss wwl0 vss vdd vss wq7  wa7  wb7  vdd vss bitcell
xw8  vss wwl0 vss vdd vss wq8  wa8  wb8  vdd vss bitcell
xw9  vss wwl0 vss vdd vss wq9  wa9  wb9  vdd vss bitcell
xw10 vss wwl0 vss vdd vss wq10 wa10 wb10 vdd vss bitcell
xw11 vss wwl0 vss vdd vss wq11 wa11 wb11 vdd vss bitcell
xw12 vss wwl0 vss vdd vss wq12 wa12 wb12 vdd vss bitcell
xw13 vss wwl0 vss vdd vss wq13 wa13 wb13 vdd vss bitcell
xw14 vss wwl0 vss vdd vss wq14 wa14 wb14 vdd vss bitcell
xw15 vss wwl0 vss vdd vss wq15 wa15 wb15 vdd vss bitcell

.ic v(wq0)=0  v(wa0)=0  v(wb0)={vdd}  v(wq1)=0  v(wa1)=0  v(wb1)={vdd}
.ic v(wq2)=0  v(wa2)=0  v(wb2)={vdd}  v(wq3)=0  v(wa3)=0  v(wb3)={vdd}
.ic v(wq4)=0  v(wa4)=0  v(wb4)={vdd}  v(wq5)=0  v(wa5)=0  v(wb5)={vdd}
.ic v(wq6)=0  v(wa6)=0  v(wb6)={vdd}  v(wq7)=0  v(wa7)=0  v(wb7)={vdd}
.ic v(wq8)=0  v(wa8)=0  v(wb8)={vdd}  v(wq9)=0  v(wa9)=0  v(wb9)={vdd}
.ic v(wq10)=0 v(wa10)=0 v(wb10)={vdd} v(wq11)=0 v(wa11)=0 v(wb11)={vdd}
.ic v(wq12)=0 v(wa12)=0 v(wb12)={vdd} v(wq13)=0 v(wa13)=0 v(wb13)={vdd}
.ic v(wq14)=0 v(wa14)=0 v(wb14)={vdd} v(wq15)=0 v(wa15)=0 v(wb15)={vdd}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* The step is held by the truncation error (trtol=1) and may reach 100 ps
* between edges. Against a 20 ps maximum step this moved the three figures
* by under 1 ps at tt.
.option itl1=500 abstol=1e-10 vntol=1e-4 trtol=1
.tran 20p 12n 0 100p

.control
set num_threads=1
optran 1 1 1 1n 200n 0
save vdd clk wwl0 rwwl wl_end
run

let vsup  = v(vdd)[0]
let vhalf = 0.5*vsup
let vlow  = 0.1*vsup
let vhigh = 0.9*vsup

meas tran wl_rise  when v(wwl0)=$&vhalf rise=1
meas tran rwl_rise when v(rwwl)=$&vhalf rise=1
meas tran wl_10    when v(wwl0)=$&vlow  rise=1
meas tran wl_90    when v(wwl0)=$&vhigh rise=1
meas tran end_rise when v(wl_end)=$&vhalf rise=1
meas tran wl_fall  when v(wwl0)=$&vhalf fall=1
let edge_ns   = (wl_90 - wl_10)*1e9
let return_ns = (wl_fall - end_rise)*1e9
let lag_ns    = (rwl_rise - wl_rise)*1e9
echo "word_line_edge_ns = $&edge_ns"
echo "end_to_word_line_fall_ns = $&return_ns"
echo "replica_word_line_lag_ns = $&lag_ns"
.endc

.end
