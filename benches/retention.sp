retention bench: idle supply current with the clock stopped
* ==============================================================================
* retention.sp      idle supply current with the clock stopped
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
vin_clk clk_in 0 pwl(0n 0 8n {vdd} 10n {vdd} 10.2n 0 20n 0 20.2n {vdd} 30n {vdd} 30.2n 0 40n 0 40.2n {vdd} 50n {vdd} 50.2n 0 60n 0 60.2n {vdd} 70n {vdd} 70.2n 0 80n 0 80.2n {vdd} 90n {vdd} 90.2n 0 100n 0 100.2n {vdd} 110n {vdd} 110.2n 0 120n 0 120.2n {vdd} 130n {vdd} 130.2n 0 140n 0 140.2n {vdd} 150n {vdd} 150.2n 0 160n 0 160.2n {vdd} 170n {vdd} 170.2n 0 180n 0 180.2n {vdd} 190n {vdd} 190.2n 0 200n 0 200.2n {vdd} 210n {vdd} 210.2n 0 220n 0 220.2n {vdd} 230n {vdd} 230.2n 0 240n 0 240.2n {vdd} 250n {vdd} 250.2n 0 260n 0 260.2n {vdd} 270n {vdd} 270.2n 0 280n 0 280.2n {vdd} 290n {vdd} 290.2n 0 300n 0 300.2n {vdd} 310n {vdd} 310.2n 0 320n 0 320.2n {vdd} 330n {vdd} 330.2n 0 340n 0 340.2n {vdd} 350n {vdd} 350.2n 0 360n 0 360.2n {vdd} 370n {vdd} 370.2n 0)
xin_clk clk_in clk vbench 0 input_buffer
vin_en en_in 0 pwl(0n 0 30n 0 30.2n {vdd} 350n {vdd} 350.2n 0)
xin_en en_in en vbench 0 input_buffer
vin_we we_in 0 pwl(0n 0 30n 0 30.2n {vdd} 350n {vdd} 350.2n 0)
xin_we we_in we vbench 0 input_buffer
vin_a0 a0_in 0 pwl(0n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0 90n 0 90.2n {vdd} 110n {vdd} 110.2n 0 130n 0 130.2n {vdd} 150n {vdd} 150.2n 0 170n 0 170.2n {vdd} 190n {vdd} 190.2n 0 210n 0 210.2n {vdd} 230n {vdd} 230.2n 0 250n 0 250.2n {vdd} 270n {vdd} 270.2n 0 290n 0 290.2n {vdd} 310n {vdd} 310.2n 0 330n 0 330.2n {vdd} 350n {vdd} 350.2n 0)
xin_a0 a0_in a0 vbench 0 input_buffer
vin_a1 a1_in 0 pwl(0n 0 70n 0 70.2n {vdd} 110n {vdd} 110.2n 0 150n 0 150.2n {vdd} 190n {vdd} 190.2n 0 230n 0 230.2n {vdd} 270n {vdd} 270.2n 0 310n 0 310.2n {vdd} 350n {vdd} 350.2n 0)
xin_a1 a1_in a1 vbench 0 input_buffer
vin_a2 a2_in 0 pwl(0n 0 110n 0 110.2n {vdd} 190n {vdd} 190.2n 0 270n 0 270.2n {vdd} 350n {vdd} 350.2n 0)
xin_a2 a2_in a2 vbench 0 input_buffer
vin_a3 a3_in 0 pwl(0n 0 190n 0 190.2n {vdd} 350n {vdd} 350.2n 0)
xin_a3 a3_in a3 vbench 0 input_buffer
vin_d0 d0_in 0 pwl(0n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0 90n 0 90.2n {vdd} 110n {vdd} 110.2n 0 130n 0 130.2n {vdd} 150n {vdd} 150.2n 0 170n 0 170.2n {vdd} 190n {vdd} 190.2n 0 210n 0 210.2n {vdd} 230n {vdd} 230.2n 0 250n 0 250.2n {vdd} 270n {vdd} 270.2n 0 290n 0 290.2n {vdd} 310n {vdd} 310.2n 0 330n 0 330.2n {vdd} 350n {vdd} 350.2n 0)
xin_d0 d0_in d0 vbench 0 input_buffer
vin_d1 d1_in 0 pwl(0n 0 30n 0 30.2n {vdd} 50n {vdd} 50.2n 0 70n 0 70.2n {vdd} 90n {vdd} 90.2n 0 110n 0 110.2n {vdd} 130n {vdd} 130.2n 0 150n 0 150.2n {vdd} 170n {vdd} 170.2n 0 190n 0 190.2n {vdd} 210n {vdd} 210.2n 0 230n 0 230.2n {vdd} 250n {vdd} 250.2n 0 270n 0 270.2n {vdd} 290n {vdd} 290.2n 0 310n 0 310.2n {vdd} 330n {vdd} 330.2n 0)
xin_d1 d1_in d1 vbench 0 input_buffer
vin_d2 d2_in 0 pwl(0n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0 90n 0 90.2n {vdd} 110n {vdd} 110.2n 0 130n 0 130.2n {vdd} 150n {vdd} 150.2n 0 170n 0 170.2n {vdd} 190n {vdd} 190.2n 0 210n 0 210.2n {vdd} 230n {vdd} 230.2n 0 250n 0 250.2n {vdd} 270n {vdd} 270.2n 0 290n 0 290.2n {vdd} 310n {vdd} 310.2n 0 330n 0 330.2n {vdd} 350n {vdd} 350.2n 0)
xin_d2 d2_in d2 vbench 0 input_buffer
vin_d3 d3_in 0 pwl(0n 0 30n 0 30.2n {vdd} 50n {vdd} 50.2n 0 70n 0 70.2n {vdd} 90n {vdd} 90.2n 0 110n 0 110.2n {vdd} 130n {vdd} 130.2n 0 150n 0 150.2n {vdd} 170n {vdd} 170.2n 0 190n 0 190.2n {vdd} 210n {vdd} 210.2n 0 230n 0 230.2n {vdd} 250n {vdd} 250.2n 0 270n 0 270.2n {vdd} 290n {vdd} 290.2n 0 310n 0 310.2n {vdd} 330n {vdd} 330.2n 0)
xin_d3 d3_in d3 vbench 0 input_buffer
vin_d4 d4_in 0 pwl(0n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0 90n 0 90.2n {vdd} 110n {vdd} 110.2n 0 130n 0 130.2n {vdd} 150n {vdd} 150.2n 0 170n 0 170.2n {vdd} 190n {vdd} 190.2n 0 210n 0 210.2n {vdd} 230n {vdd} 230.2n 0 250n 0 250.2n {vdd} 270n {vdd} 270.2n 0 290n 0 290.2n {vdd} 310n {vdd} 310.2n 0 330n 0 330.2n {vdd} 350n {vdd} 350.2n 0)
xin_d4 d4_in d4 vbench 0 input_buffer
vin_d5 d5_in 0 pwl(0n 0 30n 0 30.2n {vdd} 50n {vdd} 50.2n 0 70n 0 70.2n {vdd} 90n {vdd} 90.2n 0 110n 0 110.2n {vdd} 130n {vdd} 130.2n 0 150n 0 150.2n {vdd} 170n {vdd} 170.2n 0 190n 0 190.2n {vdd} 210n {vdd} 210.2n 0 230n 0 230.2n {vdd} 250n {vdd} 250.2n 0 270n 0 270.2n {vdd} 290n {vdd} 290.2n 0 310n 0 310.2n {vdd} 330n {vdd} 330.2n 0)
xin_d5 d5_in d5 vbench 0 input_buffer
vin_d6 d6_in 0 pwl(0n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0 90n 0 90.2n {vdd} 110n {vdd} 110.2n 0 130n 0 130.2n {vdd} 150n {vdd} 150.2n 0 170n 0 170.2n {vdd} 190n {vdd} 190.2n 0 210n 0 210.2n {vdd} 230n {vdd} 230.2n 0 250n 0 250.2n {vdd} 270n {vdd} 270.2n 0 290n 0 290.2n {vdd} 310n {vdd} 310.2n 0 330n 0 330.2n {vdd} 350n {vdd} 350.2n 0)
xin_d6 d6_in d6 vbench 0 input_buffer
vin_d7 d7_in 0 pwl(0n 0 30n 0 30.2n {vdd} 50n {vdd} 50.2n 0 70n 0 70.2n {vdd} 90n {vdd} 90.2n 0 110n 0 110.2n {vdd} 130n {vdd} 130.2n 0 150n 0 150.2n {vdd} 170n {vdd} 170.2n 0 190n 0 190.2n {vdd} 210n {vdd} 210.2n 0 230n 0 230.2n {vdd} 250n {vdd} 250.2n 0 270n 0 270.2n {vdd} 290n {vdd} 290.2n 0 310n 0 310.2n {vdd} 330n {vdd} 330.2n 0)
xin_d7 d7_in d7 vbench 0 input_buffer
vin_d8 d8_in 0 pwl(0n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0 90n 0 90.2n {vdd} 110n {vdd} 110.2n 0 130n 0 130.2n {vdd} 150n {vdd} 150.2n 0 170n 0 170.2n {vdd} 190n {vdd} 190.2n 0 210n 0 210.2n {vdd} 230n {vdd} 230.2n 0 250n 0 250.2n {vdd} 270n {vdd} 270.2n 0 290n 0 290.2n {vdd} 310n {vdd} 310.2n 0 330n 0 330.2n {vdd} 350n {vdd} 350.2n 0)
xin_d8 d8_in d8 vbench 0 input_buffer
vin_d9 d9_in 0 pwl(0n 0 30n 0 30.2n {vdd} 50n {vdd} 50.2n 0 70n 0 70.2n {vdd} 90n {vdd} 90.2n 0 110n 0 110.2n {vdd} 130n {vdd} 130.2n 0 150n 0 150.2n {vdd} 170n {vdd} 170.2n 0 190n 0 190.2n {vdd} 210n {vdd} 210.2n 0 230n 0 230.2n {vdd} 250n {vdd} 250.2n 0 270n 0 270.2n {vdd} 290n {vdd} 290.2n 0 310n 0 310.2n {vdd} 330n {vdd} 330.2n 0)
xin_d9 d9_in d9 vbench 0 input_buffer
vin_d10 d10_in 0 pwl(0n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0 90n 0 90.2n {vdd} 110n {vdd} 110.2n 0 130n 0 130.2n {vdd} 150n {vdd} 150.2n 0 170n 0 170.2n {vdd} 190n {vdd} 190.2n 0 210n 0 210.2n {vdd} 230n {vdd} 230.2n 0 250n 0 250.2n {vdd} 270n {vdd} 270.2n 0 290n 0 290.2n {vdd} 310n {vdd} 310.2n 0 330n 0 330.2n {vdd} 350n {vdd} 350.2n 0)
xin_d10 d10_in d10 vbench 0 input_buffer
vin_d11 d11_in 0 pwl(0n 0 30n 0 30.2n {vdd} 50n {vdd} 50.2n 0 70n 0 70.2n {vdd} 90n {vdd} 90.2n 0 110n 0 110.2n {vdd} 130n {vdd} 130.2n 0 150n 0 150.2n {vdd} 170n {vdd} 170.2n 0 190n 0 190.2n {vdd} 210n {vdd} 210.2n 0 230n 0 230.2n {vdd} 250n {vdd} 250.2n 0 270n 0 270.2n {vdd} 290n {vdd} 290.2n 0 310n 0 310.2n {vdd} 330n {vdd} 330.2n 0)
xin_d11 d11_in d11 vbench 0 input_buffer
vin_d12 d12_in 0 pwl(0n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0 90n 0 90.2n {vdd} 110n {vdd} 110.2n 0 130n 0 130.2n {vdd} 150n {vdd} 150.2n 0 170n 0 170.2n {vdd} 190n {vdd} 190.2n 0 210n 0 210.2n {vdd} 230n {vdd} 230.2n 0 250n 0 250.2n {vdd} 270n {vdd} 270.2n 0 290n 0 290.2n {vdd} 310n {vdd} 310.2n 0 330n 0 330.2n {vdd} 350n {vdd} 350.2n 0)
xin_d12 d12_in d12 vbench 0 input_buffer
vin_d13 d13_in 0 pwl(0n 0 30n 0 30.2n {vdd} 50n {vdd} 50.2n 0 70n 0 70.2n {vdd} 90n {vdd} 90.2n 0 110n 0 110.2n {vdd} 130n {vdd} 130.2n 0 150n 0 150.2n {vdd} 170n {vdd} 170.2n 0 190n 0 190.2n {vdd} 210n {vdd} 210.2n 0 230n 0 230.2n {vdd} 250n {vdd} 250.2n 0 270n 0 270.2n {vdd} 290n {vdd} 290.2n 0 310n 0 310.2n {vdd} 330n {vdd} 330.2n 0)
xin_d13 d13_in d13 vbench 0 input_buffer
vin_d14 d14_in 0 pwl(0n 0 50n 0 50.2n {vdd} 70n {vdd} 70.2n 0 90n 0 90.2n {vdd} 110n {vdd} 110.2n 0 130n 0 130.2n {vdd} 150n {vdd} 150.2n 0 170n 0 170.2n {vdd} 190n {vdd} 190.2n 0 210n 0 210.2n {vdd} 230n {vdd} 230.2n 0 250n 0 250.2n {vdd} 270n {vdd} 270.2n 0 290n 0 290.2n {vdd} 310n {vdd} 310.2n 0 330n 0 330.2n {vdd} 350n {vdd} 350.2n 0)
xin_d14 d14_in d14 vbench 0 input_buffer
vin_d15 d15_in 0 pwl(0n 0 30n 0 30.2n {vdd} 50n {vdd} 50.2n 0 70n 0 70.2n {vdd} 90n {vdd} 90.2n 0 110n 0 110.2n {vdd} 130n {vdd} 130.2n 0 150n 0 150.2n {vdd} 170n {vdd} 170.2n 0 190n 0 190.2n {vdd} 210n {vdd} 210.2n 0 230n 0 230.2n {vdd} 250n {vdd} 250.2n 0 270n 0 270.2n {vdd} 290n {vdd} 290.2n 0 310n 0 310.2n {vdd} 330n {vdd} 330.2n 0)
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
ipreset_r1q 0 xdut.r1q pwl(0n 30u 8n 30u 8.5n 0)
ipreset_r1b xdut.r1b 0 pwl(0n 30u 8n 30u 8.5n 0)
ipreset_r0q xdut.r0q 0 pwl(0n 30u 8n 30u 8.5n 0)
ipreset_r0b 0 xdut.r0b pwl(0n 30u 8n 30u 8.5n 0)

* Breakpoints every 0.5 ns while the clock runs hold the time step near that
* of the access benches. With the 100 ns maximum step alone, the step grew
* through the supply ramp until the solver failed.
vpace pace 0 pwl(0n 0 0.5n 0 1n 0 1.5n 0 2n 0 2.5n 0 3n 0 3.5n 0 4n 0 4.5n 0 5n 0 5.5n 0 6n 0 6.5n 0 7n 0 7.5n 0 8n 0 8.5n 0 9n 0 9.5n 0 10n 0 10.5n 0 11n 0 11.5n 0 12n 0 12.5n 0 13n 0 13.5n 0 14n 0 14.5n 0 15n 0 15.5n 0 16n 0 16.5n 0 17n 0 17.5n 0 18n 0 18.5n 0 19n 0 19.5n 0 20n 0 20.5n 0 21n 0 21.5n 0 22n 0 22.5n 0 23n 0 23.5n 0 24n 0 24.5n 0 25n 0 25.5n 0 26n 0 26.5n 0 27n 0 27.5n 0 28n 0 28.5n 0 29n 0 29.5n 0 30n 0 30.5n 0 31n 0 31.5n 0 32n 0 32.5n 0 33n 0 33.5n 0 34n 0 34.5n 0 35n 0 35.5n 0 36n 0 36.5n 0 37n 0 37.5n 0 38n 0 38.5n 0 39n 0 39.5n 0 40n 0 40.5n 0 41n 0 41.5n 0 42n 0 42.5n 0 43n 0 43.5n 0 44n 0 44.5n 0 45n 0 45.5n 0 46n 0 46.5n 0 47n 0 47.5n 0 48n 0 48.5n 0 49n 0 49.5n 0 50n 0 50.5n 0 51n 0 51.5n 0 52n 0 52.5n 0 53n 0 53.5n 0 54n 0 54.5n 0 55n 0 55.5n 0 56n 0 56.5n 0 57n 0 57.5n 0 58n 0 58.5n 0 59n 0 59.5n 0 60n 0 60.5n 0 61n 0 61.5n 0 62n 0 62.5n 0 63n 0 63.5n 0 64n 0 64.5n 0 65n 0 65.5n 0 66n 0 66.5n 0 67n 0 67.5n 0 68n 0 68.5n 0 69n 0 69.5n 0 70n 0 70.5n 0 71n 0 71.5n 0 72n 0 72.5n 0 73n 0 73.5n 0 74n 0 74.5n 0 75n 0 75.5n 0 76n 0 76.5n 0 77n 0 77.5n 0 78n 0 78.5n 0 79n 0 79.5n 0 80n 0 80.5n 0 81n 0 81.5n 0 82n 0 82.5n 0 83n 0 83.5n 0 84n 0 84.5n 0 85n 0 85.5n 0 86n 0 86.5n 0 87n 0 87.5n 0 88n 0 88.5n 0 89n 0 89.5n 0 90n 0 90.5n 0 91n 0 91.5n 0 92n 0 92.5n 0 93n 0 93.5n 0 94n 0 94.5n 0 95n 0 95.5n 0 96n 0 96.5n 0 97n 0 97.5n 0 98n 0 98.5n 0 99n 0 99.5n 0 100n 0 100.5n 0 101n 0 101.5n 0 102n 0 102.5n 0 103n 0 103.5n 0 104n 0 104.5n 0 105n 0 105.5n 0 106n 0 106.5n 0 107n 0 107.5n 0 108n 0 108.5n 0 109n 0 109.5n 0 110n 0 110.5n 0 111n 0 111.5n 0 112n 0 112.5n 0 113n 0 113.5n 0 114n 0 114.5n 0 115n 0 115.5n 0 116n 0 116.5n 0 117n 0 117.5n 0 118n 0 118.5n 0 119n 0 119.5n 0 120n 0 120.5n 0 121n 0 121.5n 0 122n 0 122.5n 0 123n 0 123.5n 0 124n 0 124.5n 0 125n 0 125.5n 0 126n 0 126.5n 0 127n 0 127.5n 0 128n 0 128.5n 0 129n 0 129.5n 0 130n 0 130.5n 0 131n 0 131.5n 0 132n 0 132.5n 0 133n 0 133.5n 0 134n 0 134.5n 0 135n 0 135.5n 0 136n 0 136.5n 0 137n 0 137.5n 0 138n 0 138.5n 0 139n 0 139.5n 0 140n 0 140.5n 0 141n 0 141.5n 0 142n 0 142.5n 0 143n 0 143.5n 0 144n 0 144.5n 0 145n 0 145.5n 0 146n 0 146.5n 0 147n 0 147.5n 0 148n 0 148.5n 0 149n 0 149.5n 0 150n 0 150.5n 0 151n 0 151.5n 0 152n 0 152.5n 0 153n 0 153.5n 0 154n 0 154.5n 0 155n 0 155.5n 0 156n 0 156.5n 0 157n 0 157.5n 0 158n 0 158.5n 0 159n 0 159.5n 0 160n 0 160.5n 0 161n 0 161.5n 0 162n 0 162.5n 0 163n 0 163.5n 0 164n 0 164.5n 0 165n 0 165.5n 0 166n 0 166.5n 0 167n 0 167.5n 0 168n 0 168.5n 0 169n 0 169.5n 0 170n 0 170.5n 0 171n 0 171.5n 0 172n 0 172.5n 0 173n 0 173.5n 0 174n 0 174.5n 0 175n 0 175.5n 0 176n 0 176.5n 0 177n 0 177.5n 0 178n 0 178.5n 0 179n 0 179.5n 0 180n 0 180.5n 0 181n 0 181.5n 0 182n 0 182.5n 0 183n 0 183.5n 0 184n 0 184.5n 0 185n 0 185.5n 0 186n 0 186.5n 0 187n 0 187.5n 0 188n 0 188.5n 0 189n 0 189.5n 0 190n 0 190.5n 0 191n 0 191.5n 0 192n 0 192.5n 0 193n 0 193.5n 0 194n 0 194.5n 0 195n 0 195.5n 0 196n 0 196.5n 0 197n 0 197.5n 0 198n 0 198.5n 0 199n 0 199.5n 0 200n 0 200.5n 0 201n 0 201.5n 0 202n 0 202.5n 0 203n 0 203.5n 0 204n 0 204.5n 0 205n 0 205.5n 0 206n 0 206.5n 0 207n 0 207.5n 0 208n 0 208.5n 0 209n 0 209.5n 0 210n 0 210.5n 0 211n 0 211.5n 0 212n 0 212.5n 0 213n 0 213.5n 0 214n 0 214.5n 0 215n 0 215.5n 0 216n 0 216.5n 0 217n 0 217.5n 0 218n 0 218.5n 0 219n 0 219.5n 0 220n 0 220.5n 0 221n 0 221.5n 0 222n 0 222.5n 0 223n 0 223.5n 0 224n 0 224.5n 0 225n 0 225.5n 0 226n 0 226.5n 0 227n 0 227.5n 0 228n 0 228.5n 0 229n 0 229.5n 0 230n 0 230.5n 0 231n 0 231.5n 0 232n 0 232.5n 0 233n 0 233.5n 0 234n 0 234.5n 0 235n 0 235.5n 0 236n 0 236.5n 0 237n 0 237.5n 0 238n 0 238.5n 0 239n 0 239.5n 0 240n 0 240.5n 0 241n 0 241.5n 0 242n 0 242.5n 0 243n 0 243.5n 0 244n 0 244.5n 0 245n 0 245.5n 0 246n 0 246.5n 0 247n 0 247.5n 0 248n 0 248.5n 0 249n 0 249.5n 0 250n 0 250.5n 0 251n 0 251.5n 0 252n 0 252.5n 0 253n 0 253.5n 0 254n 0 254.5n 0 255n 0 255.5n 0 256n 0 256.5n 0 257n 0 257.5n 0 258n 0 258.5n 0 259n 0 259.5n 0 260n 0 260.5n 0 261n 0 261.5n 0 262n 0 262.5n 0 263n 0 263.5n 0 264n 0 264.5n 0 265n 0 265.5n 0 266n 0 266.5n 0 267n 0 267.5n 0 268n 0 268.5n 0 269n 0 269.5n 0 270n 0 270.5n 0 271n 0 271.5n 0 272n 0 272.5n 0 273n 0 273.5n 0 274n 0 274.5n 0 275n 0 275.5n 0 276n 0 276.5n 0 277n 0 277.5n 0 278n 0 278.5n 0 279n 0 279.5n 0 280n 0 280.5n 0 281n 0 281.5n 0 282n 0 282.5n 0 283n 0 283.5n 0 284n 0 284.5n 0 285n 0 285.5n 0 286n 0 286.5n 0 287n 0 287.5n 0 288n 0 288.5n 0 289n 0 289.5n 0 290n 0 290.5n 0 291n 0 291.5n 0 292n 0 292.5n 0 293n 0 293.5n 0 294n 0 294.5n 0 295n 0 295.5n 0 296n 0 296.5n 0 297n 0 297.5n 0 298n 0 298.5n 0 299n 0 299.5n 0 300n 0 300.5n 0 301n 0 301.5n 0 302n 0 302.5n 0 303n 0 303.5n 0 304n 0 304.5n 0 305n 0 305.5n 0 306n 0 306.5n 0 307n 0 307.5n 0 308n 0 308.5n 0 309n 0 309.5n 0 310n 0 310.5n 0 311n 0 311.5n 0 312n 0 312.5n 0 313n 0 313.5n 0 314n 0 314.5n 0 315n 0 315.5n 0 316n 0 316.5n 0 317n 0 317.5n 0 318n 0 318.5n 0 319n 0 319.5n 0 320n 0 320.5n 0 321n 0 321.5n 0 322n 0 322.5n 0 323n 0 323.5n 0 324n 0 324.5n 0 325n 0 325.5n 0 326n 0 326.5n 0 327n 0 327.5n 0 328n 0 328.5n 0 329n 0 329.5n 0 330n 0 330.5n 0 331n 0 331.5n 0 332n 0 332.5n 0 333n 0 333.5n 0 334n 0 334.5n 0 335n 0 335.5n 0 336n 0 336.5n 0 337n 0 337.5n 0 338n 0 338.5n 0 339n 0 339.5n 0 340n 0 340.5n 0 341n 0 341.5n 0 342n 0 342.5n 0 343n 0 343.5n 0 344n 0 344.5n 0 345n 0 345.5n 0 346n 0 346.5n 0 347n 0 347.5n 0 348n 0 348.5n 0 349n 0 349.5n 0 350n 0 350.5n 0 351n 0 351.5n 0 352n 0 352.5n 0 353n 0 353.5n 0 354n 0 354.5n 0 355n 0 355.5n 0 356n 0 356.5n 0 357n 0 357.5n 0 358n 0 358.5n 0 359n 0 359.5n 0 360n 0 360.5n 0 361n 0 361.5n 0 362n 0 362.5n 0 363n 0 363.5n 0 364n 0 364.5n 0 365n 0 365.5n 0 366n 0 366.5n 0 367n 0 367.5n 0 368n 0 368.5n 0 369n 0 369.5n 0 370n 0 370.5n 0 371n 0 371.5n 0 372n 0 372.5n 0 373n 0 373.5n 0 374n 0 374.5n 0 375n 0 375.5n 0 376n 0 376.5n 0 377n 0 377.5n 0 378n 0 378.5n 0 379n 0 379.5n 0 380n 0)

.tran 0.1n 100000n 0 100n
.control
set num_threads=1
save i(vmacro)
run
set filetype=binary
write retention.raw
.endc
.end
