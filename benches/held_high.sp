held_high bench: a write with the clock then held high
* ==============================================================================
* held_high.sp      a write with the clock then held high
* ==============================================================================
* Typed out by make_benches.py from measure/schedule.py; edit those, not this file.

.include input_buffer.sp
.include ../circuit/array.sp
.include ../circuit/sessiletrimram.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vmacro vdd 0 pwl(0 0 8n {vdd})
vbench vbench 0 pwl(0 0 8n {vdd})

* ------------------------------------------------------------------------------
* Inputs through bench inverter pairs
* ------------------------------------------------------------------------------
vin_clk clk_in 0 pwl(0n 0 8n {vdd} 10n {vdd} 10.2n 0 20n 0 20.2n {vdd})
xin_clk clk_in clk vbench 0 input_buffer
vin_en en_in 0 pwl(0n 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0)
xin_en en_in en vbench 0 input_buffer
vin_we we_in 0 pwl(0n 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0)
xin_we we_in we vbench 0 input_buffer
vin_a0 a0_in 0 pwl(0n 0)
xin_a0 a0_in a0 vbench 0 input_buffer
vin_a1 a1_in 0 pwl(0n 0)
xin_a1 a1_in a1 vbench 0 input_buffer
vin_a2 a2_in 0 pwl(0n 0)
xin_a2 a2_in a2 vbench 0 input_buffer
vin_a3 a3_in 0 pwl(0n 0)
xin_a3 a3_in a3 vbench 0 input_buffer
vin_d0 d0_in 0 pwl(0n 0)
xin_d0 d0_in d0 vbench 0 input_buffer
vin_d1 d1_in 0 pwl(0n 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0)
xin_d1 d1_in d1 vbench 0 input_buffer
vin_d2 d2_in 0 pwl(0n 0)
xin_d2 d2_in d2 vbench 0 input_buffer
vin_d3 d3_in 0 pwl(0n 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0)
xin_d3 d3_in d3 vbench 0 input_buffer
vin_d4 d4_in 0 pwl(0n 0)
xin_d4 d4_in d4 vbench 0 input_buffer
vin_d5 d5_in 0 pwl(0n 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0)
xin_d5 d5_in d5 vbench 0 input_buffer
vin_d6 d6_in 0 pwl(0n 0)
xin_d6 d6_in d6 vbench 0 input_buffer
vin_d7 d7_in 0 pwl(0n 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0)
xin_d7 d7_in d7 vbench 0 input_buffer
vin_d8 d8_in 0 pwl(0n 0)
xin_d8 d8_in d8 vbench 0 input_buffer
vin_d9 d9_in 0 pwl(0n 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0)
xin_d9 d9_in d9 vbench 0 input_buffer
vin_d10 d10_in 0 pwl(0n 0)
xin_d10 d10_in d10 vbench 0 input_buffer
vin_d11 d11_in 0 pwl(0n 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0)
xin_d11 d11_in d11 vbench 0 input_buffer
vin_d12 d12_in 0 pwl(0n 0)
xin_d12 d12_in d12 vbench 0 input_buffer
vin_d13 d13_in 0 pwl(0n 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0)
xin_d13 d13_in d13 vbench 0 input_buffer
vin_d14 d14_in 0 pwl(0n 0)
xin_d14 d14_in d14 vbench 0 input_buffer
vin_d15 d15_in 0 pwl(0n 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0)
xin_d15 d15_in d15 vbench 0 input_buffer
vin_dly0 dly0_in 0 0
xin_dly0 dly0_in dly0 vbench 0 input_buffer
vin_dly1 dly1_in 0 0
xin_dly1 dly1_in dly1 vbench 0 input_buffer
vin_dly2 dly2_in 0 0
xin_dly2 dly2_in dly2 vbench 0 input_buffer

* ------------------------------------------------------------------------------
* Macro and its loads
* ------------------------------------------------------------------------------
xdut
+ vdd 0 clk en we a0 a1 a2 a3 d0
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10
+ d11 d12 d13 d14 d15 dly0 dly1 dly2 dout0 dout1
+ dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
+ dout12 dout13 dout14 dout15 q0_0 q0_1 q0_2 q0_3 q0_4 q0_5
+ q0_6 q0_7 q0_8 q0_9 q0_10 q0_11 q0_12 q0_13 q0_14 q0_15
+ q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6 q1_7 q1_8 q1_9
+ q1_10 q1_11 q1_12 q1_13 q1_14 q1_15 q2_0 q2_1 q2_2 q2_3
+ q2_4 q2_5 q2_6 q2_7 q2_8 q2_9 q2_10 q2_11 q2_12 q2_13
+ q2_14 q2_15 q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 q3_6 q3_7
+ q3_8 q3_9 q3_10 q3_11 q3_12 q3_13 q3_14 q3_15 q4_0 q4_1
+ q4_2 q4_3 q4_4 q4_5 q4_6 q4_7 q4_8 q4_9 q4_10 q4_11
+ q4_12 q4_13 q4_14 q4_15 q5_0 q5_1 q5_2 q5_3 q5_4 q5_5
+ q5_6 q5_7 q5_8 q5_9 q5_10 q5_11 q5_12 q5_13 q5_14 q5_15
+ q6_0 q6_1 q6_2 q6_3 q6_4 q6_5 q6_6 q6_7 q6_8 q6_9
+ q6_10 q6_11 q6_12 q6_13 q6_14 q6_15 q7_0 q7_1 q7_2 q7_3
+ q7_4 q7_5 q7_6 q7_7 q7_8 q7_9 q7_10 q7_11 q7_12 q7_13
+ q7_14 q7_15 q8_0 q8_1 q8_2 q8_3 q8_4 q8_5 q8_6 q8_7
+ q8_8 q8_9 q8_10 q8_11 q8_12 q8_13 q8_14 q8_15 q9_0 q9_1
+ q9_2 q9_3 q9_4 q9_5 q9_6 q9_7 q9_8 q9_9 q9_10 q9_11
+ q9_12 q9_13 q9_14 q9_15 q10_0 q10_1 q10_2 q10_3 q10_4 q10_5
+ q10_6 q10_7 q10_8 q10_9 q10_10 q10_11 q10_12 q10_13 q10_14 q10_15
+ q11_0 q11_1 q11_2 q11_3 q11_4 q11_5 q11_6 q11_7 q11_8 q11_9
+ q11_10 q11_11 q11_12 q11_13 q11_14 q11_15 q12_0 q12_1 q12_2 q12_3
+ q12_4 q12_5 q12_6 q12_7 q12_8 q12_9 q12_10 q12_11 q12_12 q12_13
+ q12_14 q12_15 q13_0 q13_1 q13_2 q13_3 q13_4 q13_5 q13_6 q13_7
+ q13_8 q13_9 q13_10 q13_11 q13_12 q13_13 q13_14 q13_15 q14_0 q14_1
+ q14_2 q14_3 q14_4 q14_5 q14_6 q14_7 q14_8 q14_9 q14_10 q14_11
+ q14_12 q14_13 q14_14 q14_15
+ sessiletrimram
cload_q0_0 q0_0 0 20f
cload_q0_1 q0_1 0 20f
cload_q0_2 q0_2 0 20f
cload_q0_3 q0_3 0 20f
cload_q0_4 q0_4 0 20f
cload_q0_5 q0_5 0 20f
cload_q0_6 q0_6 0 20f
cload_q0_7 q0_7 0 20f
cload_q0_8 q0_8 0 20f
cload_q0_9 q0_9 0 20f
cload_q0_10 q0_10 0 20f
cload_q0_11 q0_11 0 20f
cload_q0_12 q0_12 0 20f
cload_q0_13 q0_13 0 20f
cload_q0_14 q0_14 0 20f
cload_q0_15 q0_15 0 20f
cload_q1_0 q1_0 0 20f
cload_q1_1 q1_1 0 20f
cload_q1_2 q1_2 0 20f
cload_q1_3 q1_3 0 20f
cload_q1_4 q1_4 0 20f
cload_q1_5 q1_5 0 20f
cload_q1_6 q1_6 0 20f
cload_q1_7 q1_7 0 20f
cload_q1_8 q1_8 0 20f
cload_q1_9 q1_9 0 20f
cload_q1_10 q1_10 0 20f
cload_q1_11 q1_11 0 20f
cload_q1_12 q1_12 0 20f
cload_q1_13 q1_13 0 20f
cload_q1_14 q1_14 0 20f
cload_q1_15 q1_15 0 20f
cload_q2_0 q2_0 0 20f
cload_q2_1 q2_1 0 20f
cload_q2_2 q2_2 0 20f
cload_q2_3 q2_3 0 20f
cload_q2_4 q2_4 0 20f
cload_q2_5 q2_5 0 20f
cload_q2_6 q2_6 0 20f
cload_q2_7 q2_7 0 20f
cload_q2_8 q2_8 0 20f
cload_q2_9 q2_9 0 20f
cload_q2_10 q2_10 0 20f
cload_q2_11 q2_11 0 20f
cload_q2_12 q2_12 0 20f
cload_q2_13 q2_13 0 20f
cload_q2_14 q2_14 0 20f
cload_q2_15 q2_15 0 20f
cload_q3_0 q3_0 0 20f
cload_q3_1 q3_1 0 20f
cload_q3_2 q3_2 0 20f
cload_q3_3 q3_3 0 20f
cload_q3_4 q3_4 0 20f
cload_q3_5 q3_5 0 20f
cload_q3_6 q3_6 0 20f
cload_q3_7 q3_7 0 20f
cload_q3_8 q3_8 0 20f
cload_q3_9 q3_9 0 20f
cload_q3_10 q3_10 0 20f
cload_q3_11 q3_11 0 20f
cload_q3_12 q3_12 0 20f
cload_q3_13 q3_13 0 20f
cload_q3_14 q3_14 0 20f
cload_q3_15 q3_15 0 20f
cload_q4_0 q4_0 0 20f
cload_q4_1 q4_1 0 20f
cload_q4_2 q4_2 0 20f
cload_q4_3 q4_3 0 20f
cload_q4_4 q4_4 0 20f
cload_q4_5 q4_5 0 20f
cload_q4_6 q4_6 0 20f
cload_q4_7 q4_7 0 20f
cload_q4_8 q4_8 0 20f
cload_q4_9 q4_9 0 20f
cload_q4_10 q4_10 0 20f
cload_q4_11 q4_11 0 20f
cload_q4_12 q4_12 0 20f
cload_q4_13 q4_13 0 20f
cload_q4_14 q4_14 0 20f
cload_q4_15 q4_15 0 20f
cload_q5_0 q5_0 0 20f
cload_q5_1 q5_1 0 20f
cload_q5_2 q5_2 0 20f
cload_q5_3 q5_3 0 20f
cload_q5_4 q5_4 0 20f
cload_q5_5 q5_5 0 20f
cload_q5_6 q5_6 0 20f
cload_q5_7 q5_7 0 20f
cload_q5_8 q5_8 0 20f
cload_q5_9 q5_9 0 20f
cload_q5_10 q5_10 0 20f
cload_q5_11 q5_11 0 20f
cload_q5_12 q5_12 0 20f
cload_q5_13 q5_13 0 20f
cload_q5_14 q5_14 0 20f
cload_q5_15 q5_15 0 20f
cload_q6_0 q6_0 0 20f
cload_q6_1 q6_1 0 20f
cload_q6_2 q6_2 0 20f
cload_q6_3 q6_3 0 20f
cload_q6_4 q6_4 0 20f
cload_q6_5 q6_5 0 20f
cload_q6_6 q6_6 0 20f
cload_q6_7 q6_7 0 20f
cload_q6_8 q6_8 0 20f
cload_q6_9 q6_9 0 20f
cload_q6_10 q6_10 0 20f
cload_q6_11 q6_11 0 20f
cload_q6_12 q6_12 0 20f
cload_q6_13 q6_13 0 20f
cload_q6_14 q6_14 0 20f
cload_q6_15 q6_15 0 20f
cload_q7_0 q7_0 0 20f
cload_q7_1 q7_1 0 20f
cload_q7_2 q7_2 0 20f
cload_q7_3 q7_3 0 20f
cload_q7_4 q7_4 0 20f
cload_q7_5 q7_5 0 20f
cload_q7_6 q7_6 0 20f
cload_q7_7 q7_7 0 20f
cload_q7_8 q7_8 0 20f
cload_q7_9 q7_9 0 20f
cload_q7_10 q7_10 0 20f
cload_q7_11 q7_11 0 20f
cload_q7_12 q7_12 0 20f
cload_q7_13 q7_13 0 20f
cload_q7_14 q7_14 0 20f
cload_q7_15 q7_15 0 20f
cload_q8_0 q8_0 0 20f
cload_q8_1 q8_1 0 20f
cload_q8_2 q8_2 0 20f
cload_q8_3 q8_3 0 20f
cload_q8_4 q8_4 0 20f
cload_q8_5 q8_5 0 20f
cload_q8_6 q8_6 0 20f
cload_q8_7 q8_7 0 20f
cload_q8_8 q8_8 0 20f
cload_q8_9 q8_9 0 20f
cload_q8_10 q8_10 0 20f
cload_q8_11 q8_11 0 20f
cload_q8_12 q8_12 0 20f
cload_q8_13 q8_13 0 20f
cload_q8_14 q8_14 0 20f
cload_q8_15 q8_15 0 20f
cload_q9_0 q9_0 0 20f
cload_q9_1 q9_1 0 20f
cload_q9_2 q9_2 0 20f
cload_q9_3 q9_3 0 20f
cload_q9_4 q9_4 0 20f
cload_q9_5 q9_5 0 20f
cload_q9_6 q9_6 0 20f
cload_q9_7 q9_7 0 20f
cload_q9_8 q9_8 0 20f
cload_q9_9 q9_9 0 20f
cload_q9_10 q9_10 0 20f
cload_q9_11 q9_11 0 20f
cload_q9_12 q9_12 0 20f
cload_q9_13 q9_13 0 20f
cload_q9_14 q9_14 0 20f
cload_q9_15 q9_15 0 20f
cload_q10_0 q10_0 0 20f
cload_q10_1 q10_1 0 20f
cload_q10_2 q10_2 0 20f
cload_q10_3 q10_3 0 20f
cload_q10_4 q10_4 0 20f
cload_q10_5 q10_5 0 20f
cload_q10_6 q10_6 0 20f
cload_q10_7 q10_7 0 20f
cload_q10_8 q10_8 0 20f
cload_q10_9 q10_9 0 20f
cload_q10_10 q10_10 0 20f
cload_q10_11 q10_11 0 20f
cload_q10_12 q10_12 0 20f
cload_q10_13 q10_13 0 20f
cload_q10_14 q10_14 0 20f
cload_q10_15 q10_15 0 20f
cload_q11_0 q11_0 0 20f
cload_q11_1 q11_1 0 20f
cload_q11_2 q11_2 0 20f
cload_q11_3 q11_3 0 20f
cload_q11_4 q11_4 0 20f
cload_q11_5 q11_5 0 20f
cload_q11_6 q11_6 0 20f
cload_q11_7 q11_7 0 20f
cload_q11_8 q11_8 0 20f
cload_q11_9 q11_9 0 20f
cload_q11_10 q11_10 0 20f
cload_q11_11 q11_11 0 20f
cload_q11_12 q11_12 0 20f
cload_q11_13 q11_13 0 20f
cload_q11_14 q11_14 0 20f
cload_q11_15 q11_15 0 20f
cload_q12_0 q12_0 0 20f
cload_q12_1 q12_1 0 20f
cload_q12_2 q12_2 0 20f
cload_q12_3 q12_3 0 20f
cload_q12_4 q12_4 0 20f
cload_q12_5 q12_5 0 20f
cload_q12_6 q12_6 0 20f
cload_q12_7 q12_7 0 20f
cload_q12_8 q12_8 0 20f
cload_q12_9 q12_9 0 20f
cload_q12_10 q12_10 0 20f
cload_q12_11 q12_11 0 20f
cload_q12_12 q12_12 0 20f
cload_q12_13 q12_13 0 20f
cload_q12_14 q12_14 0 20f
cload_q12_15 q12_15 0 20f
cload_q13_0 q13_0 0 20f
cload_q13_1 q13_1 0 20f
cload_q13_2 q13_2 0 20f
cload_q13_3 q13_3 0 20f
cload_q13_4 q13_4 0 20f
cload_q13_5 q13_5 0 20f
cload_q13_6 q13_6 0 20f
cload_q13_7 q13_7 0 20f
cload_q13_8 q13_8 0 20f
cload_q13_9 q13_9 0 20f
cload_q13_10 q13_10 0 20f
cload_q13_11 q13_11 0 20f
cload_q13_12 q13_12 0 20f
cload_q13_13 q13_13 0 20f
cload_q13_14 q13_14 0 20f
cload_q13_15 q13_15 0 20f
cload_q14_0 q14_0 0 20f
cload_q14_1 q14_1 0 20f
cload_q14_2 q14_2 0 20f
cload_q14_3 q14_3 0 20f
cload_q14_4 q14_4 0 20f
cload_q14_5 q14_5 0 20f
cload_q14_6 q14_6 0 20f
cload_q14_7 q14_7 0 20f
cload_q14_8 q14_8 0 20f
cload_q14_9 q14_9 0 20f
cload_q14_10 q14_10 0 20f
cload_q14_11 q14_11 0 20f
cload_q14_12 q14_12 0 20f
cload_q14_13 q14_13 0 20f
cload_q14_14 q14_14 0 20f
cload_q14_15 q14_15 0 20f
cload_dout0 dout0 0 20f
cload_dout1 dout1 0 20f
cload_dout2 dout2 0 20f
cload_dout3 dout3 0 20f
cload_dout4 dout4 0 20f
cload_dout5 dout5 0 20f
cload_dout6 dout6 0 20f
cload_dout7 dout7 0 20f
cload_dout8 dout8 0 20f
cload_dout9 dout9 0 20f
cload_dout10 dout10 0 20f
cload_dout11 dout11 0 20f
cload_dout12 dout12 0 20f
cload_dout13 dout13 0 20f
cload_dout14 dout14 0 20f
cload_dout15 dout15 0 20f

* ------------------------------------------------------------------------------
* M1 threshold probe
* ------------------------------------------------------------------------------
ivt vbench vt_probe 333.333n
xvt vt_probe vt_probe 0 0 sg13_hv_nmos w=2.0u l=0.6u

* ------------------------------------------------------------------------------
* Replica cells preset to their written state
* ------------------------------------------------------------------------------
* Bench currents hold R1 written to 1 and R0 written to 0 through the
* supply ramp and fall to zero after it, so they load nothing later.
* They rise with the supply from zero, so that every source is zero at
* the operating point and every node starts at VSS.
ipreset_r1q 0 xdut.r1q pwl(0n 0 8n 30u 8.5n 0)
ipreset_r1b xdut.r1b 0 pwl(0n 0 8n 30u 8.5n 0)
ipreset_r0q xdut.r0q 0 pwl(0n 0 8n 30u 8.5n 0)
ipreset_r0b 0 xdut.r0b pwl(0n 0 8n 30u 8.5n 0)

* Breakpoints every 2 ns while the clock runs cap the time step as in the
* access benches, and the 1 us cap then serves the stopped clocks alone.
* Without them the step grew through the supply ramp until the solver
* failed. At 0.5 ns they doubled the points of each cycle, and the
* retention bench's figures at ff_hot moved by 0.02 ns or less.
vpace pace 0 pwl(0n 0 2n 0 4n 0 6n 0 8n 0 10n 0 12n 0 14n 0 16n 0 18n 0 20n 0 22n 0 24n 0 26n 0 28n 0 30n 0 32n 0 34n 0 36n 0 38n 0 40n 0)

.tran 0.1n 330n 0 1u
.control
set num_threads=1
save v(vdd) v(clk) v(xdut.wl_end) v(xdut.rbl1) v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3)
save v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7) v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11)
save v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15)
run
set filetype=binary
write held_high.raw
.endc
.end
