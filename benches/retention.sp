retention bench: a code in every word and four stopped clocks
* ==============================================================================
* retention.sp      a code in every word and four stopped clocks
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
vin_clk clk_in 0 pwl(0n 0 8n {vdd} 10n {vdd} 10.2n 0 20n 0 20.2n {vdd} 30n {vdd} 30.2n 0 40n 0 40.2n {vdd} 50n {vdd} 50.2n 0 60n 0 60.2n {vdd} 70n {vdd} 70.2n 0 80n 0 80.2n {vdd} 90n {vdd} 90.2n 0 100n 0 100.2n {vdd} 110n {vdd} 110.2n 0 120n 0 120.2n {vdd} 130n {vdd} 130.2n 0 140n 0 140.2n {vdd} 150n {vdd} 150.2n 0 160n 0 160.2n {vdd} 170n {vdd} 170.2n 0 180n 0 180.2n {vdd} 190n {vdd} 190.2n 0 200n 0 200.2n {vdd} 210n {vdd} 210.2n 0 220n 0 220.2n {vdd} 230n {vdd} 230.2n 0 240n 0 240.2n {vdd} 250n {vdd} 250.2n 0 260n 0 260.2n {vdd} 270n {vdd} 270.2n 0 280n 0 280.2n {vdd} 290n {vdd} 290.2n 0 300n 0 300.2n {vdd} 310n {vdd} 310.2n 0 320n 0 320.2n {vdd} 100330n {vdd} 100330.2n 0 200340n 0 200340.2n {vdd} 200350n {vdd} 200350.2n 0 200360n 0 200360.2n {vdd} 200370n {vdd} 200370.2n 0 200380n 0 200380.2n {vdd} 200390n {vdd} 200390.2n 0 200400n 0 200400.2n {vdd} 200410n {vdd} 200410.2n 0 200420n 0 200420.2n {vdd} 200430n {vdd} 200430.2n 0 200440n 0 200440.2n {vdd} 200450n {vdd} 200450.2n 0 200460n 0 200460.2n {vdd} 200470n {vdd} 200470.2n 0 200480n 0 200480.2n {vdd} 200490n {vdd} 200490.2n 0 200500n 0 200500.2n {vdd} 200510n {vdd} 200510.2n 0 200520n 0 200520.2n {vdd} 200530n {vdd} 200530.2n 0 200540n 0 200540.2n {vdd} 200550n {vdd} 200550.2n 0 200560n 0 200560.2n {vdd} 200570n {vdd} 200570.2n 0 200580n 0 200580.2n {vdd} 200590n {vdd} 200590.2n 0 200600n 0 200600.2n {vdd} 200610n {vdd} 200610.2n 0 200620n 0 200620.2n {vdd} 200630n {vdd} 200630.2n 0 200640n 0 200640.2n {vdd} 300650n {vdd} 300650.2n 0)
xin_clk clk_in clk vbench 0 input_buffer
vin_en en_in 0 pwl(0n 0 10n 0 10.2n {vdd} 330n {vdd} 330.2n 0 200330n 0 200330.2n {vdd} 200650n {vdd} 200650.2n 0)
xin_en en_in en vbench 0 input_buffer
vin_we we_in 0 pwl(0n 0 10n 0 10.2n {vdd} 330n {vdd} 330.2n 0)
xin_we we_in we vbench 0 input_buffer
vin_a0 a0_in 0 pwl(0n 0 30n 0 30.2n {vdd} 50n {vdd} 50.2n 0 70n 0 70.2n {vdd} 90n {vdd} 90.2n 0 110n 0 110.2n {vdd} 130n {vdd} 130.2n 0 150n 0 150.2n {vdd} 170n {vdd} 170.2n 0 190n 0 190.2n {vdd} 210n {vdd} 210.2n 0 230n 0 230.2n {vdd} 250n {vdd} 250.2n 0 270n 0 270.2n {vdd} 290n {vdd} 290.2n 0 310n 0 310.2n {vdd} 330n {vdd} 330.2n 0 200350n 0 200350.2n {vdd} 200370n {vdd} 200370.2n 0 200390n 0 200390.2n {vdd} 200410n {vdd} 200410.2n 0 200430n 0 200430.2n {vdd} 200450n {vdd} 200450.2n 0 200470n 0 200470.2n {vdd} 200490n {vdd} 200490.2n 0 200510n 0 200510.2n {vdd} 200530n {vdd} 200530.2n 0 200550n 0 200550.2n {vdd} 200570n {vdd} 200570.2n 0 200590n 0 200590.2n {vdd} 200610n {vdd} 200610.2n 0 200630n 0 200630.2n {vdd} 200650n {vdd} 200650.2n 0)
xin_a0 a0_in a0 vbench 0 input_buffer
vin_a1 a1_in 0 pwl(0n 0 50n 0 50.2n {vdd} 90n {vdd} 90.2n 0 130n 0 130.2n {vdd} 170n {vdd} 170.2n 0 210n 0 210.2n {vdd} 250n {vdd} 250.2n 0 290n 0 290.2n {vdd} 330n {vdd} 330.2n 0 200370n 0 200370.2n {vdd} 200410n {vdd} 200410.2n 0 200450n 0 200450.2n {vdd} 200490n {vdd} 200490.2n 0 200530n 0 200530.2n {vdd} 200570n {vdd} 200570.2n 0 200610n 0 200610.2n {vdd} 200650n {vdd} 200650.2n 0)
xin_a1 a1_in a1 vbench 0 input_buffer
vin_a2 a2_in 0 pwl(0n 0 90n 0 90.2n {vdd} 170n {vdd} 170.2n 0 250n 0 250.2n {vdd} 330n {vdd} 330.2n 0 200410n 0 200410.2n {vdd} 200490n {vdd} 200490.2n 0 200570n 0 200570.2n {vdd} 200650n {vdd} 200650.2n 0)
xin_a2 a2_in a2 vbench 0 input_buffer
vin_a3 a3_in 0 pwl(0n 0 170n 0 170.2n {vdd} 330n {vdd} 330.2n 0 200490n 0 200490.2n {vdd} 200650n {vdd} 200650.2n 0)
xin_a3 a3_in a3 vbench 0 input_buffer
vin_d0 d0_in 0 pwl(0n 0 30n 0 30.2n {vdd} 90n {vdd} 90.2n 0 150n 0 150.2n {vdd} 190n {vdd} 190.2n 0 250n 0 250.2n {vdd} 270n {vdd} 270.2n 0 310n 0 310.2n {vdd} 330n {vdd} 330.2n 0)
xin_d0 d0_in d0 vbench 0 input_buffer
vin_d1 d1_in 0 pwl(0n 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0 50n 0 50.2n {vdd} 250n {vdd} 250.2n 0 270n 0 270.2n {vdd} 290n {vdd} 290.2n 0)
xin_d1 d1_in d1 vbench 0 input_buffer
vin_d2 d2_in 0 pwl(0n 0 30n 0 30.2n {vdd} 90n {vdd} 90.2n 0 190n 0 190.2n {vdd} 230n {vdd} 230.2n 0 250n 0 250.2n {vdd} 270n {vdd} 270.2n 0 290n 0 290.2n {vdd} 310n {vdd} 310.2n 0)
xin_d2 d2_in d2 vbench 0 input_buffer
vin_d3 d3_in 0 pwl(0n 0 30n 0 30.2n {vdd} 50n {vdd} 50.2n 0 70n 0 70.2n {vdd} 130n {vdd} 130.2n 0 170n 0 170.2n {vdd} 190n {vdd} 190.2n 0 250n 0 250.2n {vdd} 310n {vdd} 310.2n 0)
xin_d3 d3_in d3 vbench 0 input_buffer
vin_d4 d4_in 0 pwl(0n 0 50n 0 50.2n {vdd} 130n {vdd} 130.2n 0 210n 0 210.2n {vdd} 270n {vdd} 270.2n 0)
xin_d4 d4_in d4 vbench 0 input_buffer
vin_d5 d5_in 0 pwl(0n 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0 50n 0 50.2n {vdd} 150n {vdd} 150.2n 0 190n 0 190.2n {vdd} 330n {vdd} 330.2n 0)
xin_d5 d5_in d5 vbench 0 input_buffer
vin_d6 d6_in 0 pwl(0n 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0 170n 0 170.2n {vdd} 190n {vdd} 190.2n 0 210n 0 210.2n {vdd} 230n {vdd} 230.2n 0 250n 0 250.2n {vdd} 270n {vdd} 270.2n 0 290n 0 290.2n {vdd} 310n {vdd} 310.2n 0)
xin_d6 d6_in d6 vbench 0 input_buffer
vin_d7 d7_in 0 pwl(0n 0 70n 0 70.2n {vdd} 90n {vdd} 90.2n 0 130n 0 130.2n {vdd} 150n {vdd} 150.2n 0 170n 0 170.2n {vdd} 270n {vdd} 270.2n 0 310n 0 310.2n {vdd} 330n {vdd} 330.2n 0)
xin_d7 d7_in d7 vbench 0 input_buffer
vin_d8 d8_in 0 pwl(0n 0 10n 0 10.2n {vdd} 110n {vdd} 110.2n 0 130n 0 130.2n {vdd} 170n {vdd} 170.2n 0 190n 0 190.2n {vdd} 210n {vdd} 210.2n 0 270n 0 270.2n {vdd} 330n {vdd} 330.2n 0)
xin_d8 d8_in d8 vbench 0 input_buffer
vin_d9 d9_in 0 pwl(0n 0 10n 0 10.2n {vdd} 90n {vdd} 90.2n 0 110n 0 110.2n {vdd} 150n {vdd} 150.2n 0 230n 0 230.2n {vdd} 270n {vdd} 270.2n 0 290n 0 290.2n {vdd} 310n {vdd} 310.2n 0)
xin_d9 d9_in d9 vbench 0 input_buffer
vin_d10 d10_in 0 pwl(0n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0 90n 0 90.2n {vdd} 110n {vdd} 110.2n 0 130n 0 130.2n {vdd} 170n {vdd} 170.2n 0 210n 0 210.2n {vdd} 330n {vdd} 330.2n 0)
xin_d10 d10_in d10 vbench 0 input_buffer
vin_d11 d11_in 0 pwl(0n 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0 70n 0 70.2n {vdd} 130n {vdd} 130.2n 0 150n 0 150.2n {vdd} 170n {vdd} 170.2n 0 210n 0 210.2n {vdd} 230n {vdd} 230.2n 0 250n 0 250.2n {vdd} 270n {vdd} 270.2n 0 290n 0 290.2n {vdd} 310n {vdd} 310.2n 0)
xin_d11 d11_in d11 vbench 0 input_buffer
vin_d12 d12_in 0 pwl(0n 0 30n 0 30.2n {vdd} 50n {vdd} 50.2n 0 70n 0 70.2n {vdd} 90n {vdd} 90.2n 0 110n 0 110.2n {vdd} 130n {vdd} 130.2n 0 150n 0 150.2n {vdd} 210n {vdd} 210.2n 0 230n 0 230.2n {vdd} 270n {vdd} 270.2n 0 290n 0 290.2n {vdd} 330n {vdd} 330.2n 0)
xin_d12 d12_in d12 vbench 0 input_buffer
vin_d13 d13_in 0 pwl(0n 0 10n 0 10.2n {vdd} 50n {vdd} 50.2n 0 90n 0 90.2n {vdd} 110n {vdd} 110.2n 0 130n 0 130.2n {vdd} 190n {vdd} 190.2n 0 210n 0 210.2n {vdd} 250n {vdd} 250.2n 0 270n 0 270.2n {vdd} 330n {vdd} 330.2n 0)
xin_d13 d13_in d13 vbench 0 input_buffer
vin_d14 d14_in 0 pwl(0n 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0 90n 0 90.2n {vdd} 150n {vdd} 150.2n 0 190n 0 190.2n {vdd} 210n {vdd} 210.2n 0 230n 0 230.2n {vdd} 250n {vdd} 250.2n 0 310n 0 310.2n {vdd} 330n {vdd} 330.2n 0)
xin_d14 d14_in d14 vbench 0 input_buffer
vin_d15 d15_in 0 pwl(0n 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0 90n 0 90.2n {vdd} 150n {vdd} 150.2n 0 170n 0 170.2n {vdd} 190n {vdd} 190.2n 0 230n 0 230.2n {vdd} 290n {vdd} 290.2n 0 310n 0 310.2n {vdd} 330n {vdd} 330.2n 0)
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
vpace pace 0 pwl(0n 0 2n 0 4n 0 6n 0 8n 0 10n 0 12n 0 14n 0 16n 0 18n 0 20n 0 22n 0 24n 0 26n 0 28n 0 30n 0 32n 0 34n 0 36n 0 38n 0 40n 0 42n 0 44n 0 46n 0 48n 0 50n 0 52n 0 54n 0 56n 0 58n 0 60n 0 62n 0 64n 0 66n 0 68n 0 70n 0 72n 0 74n 0 76n 0 78n 0 80n 0 82n 0 84n 0 86n 0 88n 0 90n 0 92n 0 94n 0 96n 0 98n 0 100n 0 102n 0 104n 0 106n 0 108n 0 110n 0 112n 0 114n 0 116n 0 118n 0 120n 0 122n 0 124n 0 126n 0 128n 0 130n 0 132n 0 134n 0 136n 0 138n 0 140n 0 142n 0 144n 0 146n 0 148n 0 150n 0 152n 0 154n 0 156n 0 158n 0 160n 0 162n 0 164n 0 166n 0 168n 0 170n 0 172n 0 174n 0 176n 0 178n 0 180n 0 182n 0 184n 0 186n 0 188n 0 190n 0 192n 0 194n 0 196n 0 198n 0 200n 0 202n 0 204n 0 206n 0 208n 0 210n 0 212n 0 214n 0 216n 0 218n 0 220n 0 222n 0 224n 0 226n 0 228n 0 230n 0 232n 0 234n 0 236n 0 238n 0 240n 0 242n 0 244n 0 246n 0 248n 0 250n 0 252n 0 254n 0 256n 0 258n 0 260n 0 262n 0 264n 0 266n 0 268n 0 270n 0 272n 0 274n 0 276n 0 278n 0 280n 0 282n 0 284n 0 286n 0 288n 0 290n 0 292n 0 294n 0 296n 0 298n 0 300n 0 302n 0 304n 0 306n 0 308n 0 310n 0 312n 0 314n 0 316n 0 318n 0 320n 0 322n 0 324n 0 326n 0 328n 0 330n 0 332n 0 334n 0 336n 0 338n 0 340n 0 200330n 0 200332n 0 200334n 0 200336n 0 200338n 0 200340n 0 200342n 0 200344n 0 200346n 0 200348n 0 200350n 0 200352n 0 200354n 0 200356n 0 200358n 0 200360n 0 200362n 0 200364n 0 200366n 0 200368n 0 200370n 0 200372n 0 200374n 0 200376n 0 200378n 0 200380n 0 200382n 0 200384n 0 200386n 0 200388n 0 200390n 0 200392n 0 200394n 0 200396n 0 200398n 0 200400n 0 200402n 0 200404n 0 200406n 0 200408n 0 200410n 0 200412n 0 200414n 0 200416n 0 200418n 0 200420n 0 200422n 0 200424n 0 200426n 0 200428n 0 200430n 0 200432n 0 200434n 0 200436n 0 200438n 0 200440n 0 200442n 0 200444n 0 200446n 0 200448n 0 200450n 0 200452n 0 200454n 0 200456n 0 200458n 0 200460n 0 200462n 0 200464n 0 200466n 0 200468n 0 200470n 0 200472n 0 200474n 0 200476n 0 200478n 0 200480n 0 200482n 0 200484n 0 200486n 0 200488n 0 200490n 0 200492n 0 200494n 0 200496n 0 200498n 0 200500n 0 200502n 0 200504n 0 200506n 0 200508n 0 200510n 0 200512n 0 200514n 0 200516n 0 200518n 0 200520n 0 200522n 0 200524n 0 200526n 0 200528n 0 200530n 0 200532n 0 200534n 0 200536n 0 200538n 0 200540n 0 200542n 0 200544n 0 200546n 0 200548n 0 200550n 0 200552n 0 200554n 0 200556n 0 200558n 0 200560n 0 200562n 0 200564n 0 200566n 0 200568n 0 200570n 0 200572n 0 200574n 0 200576n 0 200578n 0 200580n 0 200582n 0 200584n 0 200586n 0 200588n 0 200590n 0 200592n 0 200594n 0 200596n 0 200598n 0 200600n 0 200602n 0 200604n 0 200606n 0 200608n 0 200610n 0 200612n 0 200614n 0 200616n 0 200618n 0 200620n 0 200622n 0 200624n 0 200626n 0 200628n 0 200630n 0 200632n 0 200634n 0 200636n 0 200638n 0 200640n 0 200642n 0 200644n 0 200646n 0 200648n 0 200650n 0 200652n 0 200654n 0 200656n 0 200658n 0 200660n 0)

.tran 0.1n 400650n 0 1u
.control
set num_threads=1
save v(vdd) v(clk) v(xdut.wl_end) v(vt_probe) i(vmacro) v(xdut.r1q) v(xdut.r0q) v(xdut.rbl1)
save v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7)
save v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
save v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7)
save v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
save v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7)
save v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15)
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
save v(q0_0) v(q0_1) v(q0_2) v(q0_3) v(q0_4) v(q0_5) v(q0_6) v(q0_7)
save v(q0_8) v(q0_9) v(q0_10) v(q0_11) v(q0_12) v(q0_13) v(q0_14) v(q0_15)
save v(xdut.xarray.b0_0) v(xdut.xarray.b0_1) v(xdut.xarray.b0_2) v(xdut.xarray.b0_3) v(xdut.xarray.b0_4) v(xdut.xarray.b0_5) v(xdut.xarray.b0_6) v(xdut.xarray.b0_7)
save v(xdut.xarray.b0_8) v(xdut.xarray.b0_9) v(xdut.xarray.b0_10) v(xdut.xarray.b0_11) v(xdut.xarray.b0_12) v(xdut.xarray.b0_13) v(xdut.xarray.b0_14) v(xdut.xarray.b0_15)
save v(q1_0) v(q1_1) v(q1_2) v(q1_3) v(q1_4) v(q1_5) v(q1_6) v(q1_7)
save v(q1_8) v(q1_9) v(q1_10) v(q1_11) v(q1_12) v(q1_13) v(q1_14) v(q1_15)
save v(xdut.xarray.b1_0) v(xdut.xarray.b1_1) v(xdut.xarray.b1_2) v(xdut.xarray.b1_3) v(xdut.xarray.b1_4) v(xdut.xarray.b1_5) v(xdut.xarray.b1_6) v(xdut.xarray.b1_7)
save v(xdut.xarray.b1_8) v(xdut.xarray.b1_9) v(xdut.xarray.b1_10) v(xdut.xarray.b1_11) v(xdut.xarray.b1_12) v(xdut.xarray.b1_13) v(xdut.xarray.b1_14) v(xdut.xarray.b1_15)
save v(q2_0) v(q2_1) v(q2_2) v(q2_3) v(q2_4) v(q2_5) v(q2_6) v(q2_7)
save v(q2_8) v(q2_9) v(q2_10) v(q2_11) v(q2_12) v(q2_13) v(q2_14) v(q2_15)
save v(xdut.xarray.b2_0) v(xdut.xarray.b2_1) v(xdut.xarray.b2_2) v(xdut.xarray.b2_3) v(xdut.xarray.b2_4) v(xdut.xarray.b2_5) v(xdut.xarray.b2_6) v(xdut.xarray.b2_7)
save v(xdut.xarray.b2_8) v(xdut.xarray.b2_9) v(xdut.xarray.b2_10) v(xdut.xarray.b2_11) v(xdut.xarray.b2_12) v(xdut.xarray.b2_13) v(xdut.xarray.b2_14) v(xdut.xarray.b2_15)
save v(q3_0) v(q3_1) v(q3_2) v(q3_3) v(q3_4) v(q3_5) v(q3_6) v(q3_7)
save v(q3_8) v(q3_9) v(q3_10) v(q3_11) v(q3_12) v(q3_13) v(q3_14) v(q3_15)
save v(xdut.xarray.b3_0) v(xdut.xarray.b3_1) v(xdut.xarray.b3_2) v(xdut.xarray.b3_3) v(xdut.xarray.b3_4) v(xdut.xarray.b3_5) v(xdut.xarray.b3_6) v(xdut.xarray.b3_7)
save v(xdut.xarray.b3_8) v(xdut.xarray.b3_9) v(xdut.xarray.b3_10) v(xdut.xarray.b3_11) v(xdut.xarray.b3_12) v(xdut.xarray.b3_13) v(xdut.xarray.b3_14) v(xdut.xarray.b3_15)
save v(q4_0) v(q4_1) v(q4_2) v(q4_3) v(q4_4) v(q4_5) v(q4_6) v(q4_7)
save v(q4_8) v(q4_9) v(q4_10) v(q4_11) v(q4_12) v(q4_13) v(q4_14) v(q4_15)
save v(xdut.xarray.b4_0) v(xdut.xarray.b4_1) v(xdut.xarray.b4_2) v(xdut.xarray.b4_3) v(xdut.xarray.b4_4) v(xdut.xarray.b4_5) v(xdut.xarray.b4_6) v(xdut.xarray.b4_7)
save v(xdut.xarray.b4_8) v(xdut.xarray.b4_9) v(xdut.xarray.b4_10) v(xdut.xarray.b4_11) v(xdut.xarray.b4_12) v(xdut.xarray.b4_13) v(xdut.xarray.b4_14) v(xdut.xarray.b4_15)
save v(q5_0) v(q5_1) v(q5_2) v(q5_3) v(q5_4) v(q5_5) v(q5_6) v(q5_7)
save v(q5_8) v(q5_9) v(q5_10) v(q5_11) v(q5_12) v(q5_13) v(q5_14) v(q5_15)
save v(xdut.xarray.b5_0) v(xdut.xarray.b5_1) v(xdut.xarray.b5_2) v(xdut.xarray.b5_3) v(xdut.xarray.b5_4) v(xdut.xarray.b5_5) v(xdut.xarray.b5_6) v(xdut.xarray.b5_7)
save v(xdut.xarray.b5_8) v(xdut.xarray.b5_9) v(xdut.xarray.b5_10) v(xdut.xarray.b5_11) v(xdut.xarray.b5_12) v(xdut.xarray.b5_13) v(xdut.xarray.b5_14) v(xdut.xarray.b5_15)
save v(q6_0) v(q6_1) v(q6_2) v(q6_3) v(q6_4) v(q6_5) v(q6_6) v(q6_7)
save v(q6_8) v(q6_9) v(q6_10) v(q6_11) v(q6_12) v(q6_13) v(q6_14) v(q6_15)
save v(xdut.xarray.b6_0) v(xdut.xarray.b6_1) v(xdut.xarray.b6_2) v(xdut.xarray.b6_3) v(xdut.xarray.b6_4) v(xdut.xarray.b6_5) v(xdut.xarray.b6_6) v(xdut.xarray.b6_7)
save v(xdut.xarray.b6_8) v(xdut.xarray.b6_9) v(xdut.xarray.b6_10) v(xdut.xarray.b6_11) v(xdut.xarray.b6_12) v(xdut.xarray.b6_13) v(xdut.xarray.b6_14) v(xdut.xarray.b6_15)
save v(q7_0) v(q7_1) v(q7_2) v(q7_3) v(q7_4) v(q7_5) v(q7_6) v(q7_7)
save v(q7_8) v(q7_9) v(q7_10) v(q7_11) v(q7_12) v(q7_13) v(q7_14) v(q7_15)
save v(xdut.xarray.b7_0) v(xdut.xarray.b7_1) v(xdut.xarray.b7_2) v(xdut.xarray.b7_3) v(xdut.xarray.b7_4) v(xdut.xarray.b7_5) v(xdut.xarray.b7_6) v(xdut.xarray.b7_7)
save v(xdut.xarray.b7_8) v(xdut.xarray.b7_9) v(xdut.xarray.b7_10) v(xdut.xarray.b7_11) v(xdut.xarray.b7_12) v(xdut.xarray.b7_13) v(xdut.xarray.b7_14) v(xdut.xarray.b7_15)
save v(q8_0) v(q8_1) v(q8_2) v(q8_3) v(q8_4) v(q8_5) v(q8_6) v(q8_7)
save v(q8_8) v(q8_9) v(q8_10) v(q8_11) v(q8_12) v(q8_13) v(q8_14) v(q8_15)
save v(xdut.xarray.b8_0) v(xdut.xarray.b8_1) v(xdut.xarray.b8_2) v(xdut.xarray.b8_3) v(xdut.xarray.b8_4) v(xdut.xarray.b8_5) v(xdut.xarray.b8_6) v(xdut.xarray.b8_7)
save v(xdut.xarray.b8_8) v(xdut.xarray.b8_9) v(xdut.xarray.b8_10) v(xdut.xarray.b8_11) v(xdut.xarray.b8_12) v(xdut.xarray.b8_13) v(xdut.xarray.b8_14) v(xdut.xarray.b8_15)
save v(q9_0) v(q9_1) v(q9_2) v(q9_3) v(q9_4) v(q9_5) v(q9_6) v(q9_7)
save v(q9_8) v(q9_9) v(q9_10) v(q9_11) v(q9_12) v(q9_13) v(q9_14) v(q9_15)
save v(xdut.xarray.b9_0) v(xdut.xarray.b9_1) v(xdut.xarray.b9_2) v(xdut.xarray.b9_3) v(xdut.xarray.b9_4) v(xdut.xarray.b9_5) v(xdut.xarray.b9_6) v(xdut.xarray.b9_7)
save v(xdut.xarray.b9_8) v(xdut.xarray.b9_9) v(xdut.xarray.b9_10) v(xdut.xarray.b9_11) v(xdut.xarray.b9_12) v(xdut.xarray.b9_13) v(xdut.xarray.b9_14) v(xdut.xarray.b9_15)
save v(q10_0) v(q10_1) v(q10_2) v(q10_3) v(q10_4) v(q10_5) v(q10_6) v(q10_7)
save v(q10_8) v(q10_9) v(q10_10) v(q10_11) v(q10_12) v(q10_13) v(q10_14) v(q10_15)
save v(xdut.xarray.b10_0) v(xdut.xarray.b10_1) v(xdut.xarray.b10_2) v(xdut.xarray.b10_3) v(xdut.xarray.b10_4) v(xdut.xarray.b10_5) v(xdut.xarray.b10_6) v(xdut.xarray.b10_7)
save v(xdut.xarray.b10_8) v(xdut.xarray.b10_9) v(xdut.xarray.b10_10) v(xdut.xarray.b10_11) v(xdut.xarray.b10_12) v(xdut.xarray.b10_13) v(xdut.xarray.b10_14) v(xdut.xarray.b10_15)
save v(q11_0) v(q11_1) v(q11_2) v(q11_3) v(q11_4) v(q11_5) v(q11_6) v(q11_7)
save v(q11_8) v(q11_9) v(q11_10) v(q11_11) v(q11_12) v(q11_13) v(q11_14) v(q11_15)
save v(xdut.xarray.b11_0) v(xdut.xarray.b11_1) v(xdut.xarray.b11_2) v(xdut.xarray.b11_3) v(xdut.xarray.b11_4) v(xdut.xarray.b11_5) v(xdut.xarray.b11_6) v(xdut.xarray.b11_7)
save v(xdut.xarray.b11_8) v(xdut.xarray.b11_9) v(xdut.xarray.b11_10) v(xdut.xarray.b11_11) v(xdut.xarray.b11_12) v(xdut.xarray.b11_13) v(xdut.xarray.b11_14) v(xdut.xarray.b11_15)
save v(q12_0) v(q12_1) v(q12_2) v(q12_3) v(q12_4) v(q12_5) v(q12_6) v(q12_7)
save v(q12_8) v(q12_9) v(q12_10) v(q12_11) v(q12_12) v(q12_13) v(q12_14) v(q12_15)
save v(xdut.xarray.b12_0) v(xdut.xarray.b12_1) v(xdut.xarray.b12_2) v(xdut.xarray.b12_3) v(xdut.xarray.b12_4) v(xdut.xarray.b12_5) v(xdut.xarray.b12_6) v(xdut.xarray.b12_7)
save v(xdut.xarray.b12_8) v(xdut.xarray.b12_9) v(xdut.xarray.b12_10) v(xdut.xarray.b12_11) v(xdut.xarray.b12_12) v(xdut.xarray.b12_13) v(xdut.xarray.b12_14) v(xdut.xarray.b12_15)
save v(q13_0) v(q13_1) v(q13_2) v(q13_3) v(q13_4) v(q13_5) v(q13_6) v(q13_7)
save v(q13_8) v(q13_9) v(q13_10) v(q13_11) v(q13_12) v(q13_13) v(q13_14) v(q13_15)
save v(xdut.xarray.b13_0) v(xdut.xarray.b13_1) v(xdut.xarray.b13_2) v(xdut.xarray.b13_3) v(xdut.xarray.b13_4) v(xdut.xarray.b13_5) v(xdut.xarray.b13_6) v(xdut.xarray.b13_7)
save v(xdut.xarray.b13_8) v(xdut.xarray.b13_9) v(xdut.xarray.b13_10) v(xdut.xarray.b13_11) v(xdut.xarray.b13_12) v(xdut.xarray.b13_13) v(xdut.xarray.b13_14) v(xdut.xarray.b13_15)
save v(q14_0) v(q14_1) v(q14_2) v(q14_3) v(q14_4) v(q14_5) v(q14_6) v(q14_7)
save v(q14_8) v(q14_9) v(q14_10) v(q14_11) v(q14_12) v(q14_13) v(q14_14) v(q14_15)
save v(xdut.xarray.b14_0) v(xdut.xarray.b14_1) v(xdut.xarray.b14_2) v(xdut.xarray.b14_3) v(xdut.xarray.b14_4) v(xdut.xarray.b14_5) v(xdut.xarray.b14_6) v(xdut.xarray.b14_7)
save v(xdut.xarray.b14_8) v(xdut.xarray.b14_9) v(xdut.xarray.b14_10) v(xdut.xarray.b14_11) v(xdut.xarray.b14_12) v(xdut.xarray.b14_13) v(xdut.xarray.b14_14) v(xdut.xarray.b14_15)
save v(xdut.xarray.q15_0) v(xdut.xarray.q15_1) v(xdut.xarray.q15_2) v(xdut.xarray.q15_3) v(xdut.xarray.q15_4) v(xdut.xarray.q15_5) v(xdut.xarray.q15_6) v(xdut.xarray.q15_7)
save v(xdut.xarray.q15_8) v(xdut.xarray.q15_9) v(xdut.xarray.q15_10) v(xdut.xarray.q15_11) v(xdut.xarray.q15_12) v(xdut.xarray.q15_13) v(xdut.xarray.q15_14) v(xdut.xarray.q15_15)
save v(xdut.xarray.b15_0) v(xdut.xarray.b15_1) v(xdut.xarray.b15_2) v(xdut.xarray.b15_3) v(xdut.xarray.b15_4) v(xdut.xarray.b15_5) v(xdut.xarray.b15_6) v(xdut.xarray.b15_7)
save v(xdut.xarray.b15_8) v(xdut.xarray.b15_9) v(xdut.xarray.b15_10) v(xdut.xarray.b15_11) v(xdut.xarray.b15_12) v(xdut.xarray.b15_13) v(xdut.xarray.b15_14) v(xdut.xarray.b15_15)
run
set filetype=binary
write retention.raw
.endc
.end
