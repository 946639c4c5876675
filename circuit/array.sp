* ==============================================================================
* array.sp          16 x 16 loop-cut cells
* ==============================================================================
* Typed out by make_netlists.py; edit the script, not this file.

.subckt array
+ vdd vss bl0 bl1 bl2 bl3 bl4 bl5
+ bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13
+ bl14 bl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5
+ wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+ wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5
+ rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5
+ rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13
+ rwlb14 rwlb15 rl0 rl1 rl2 rl3 rl4 rl5
+ rl6 rl7 rl8 rl9 rl10 rl11 rl12 rl13
+ rl14 rl15 q0_0 q0_1 q0_2 q0_3 q0_4 q0_5
+ q0_6 q0_7 q0_8 q0_9 q0_10 q0_11 q0_12 q0_13
+ q0_14 q0_15 q1_0 q1_1 q1_2 q1_3 q1_4 q1_5
+ q1_6 q1_7 q1_8 q1_9 q1_10 q1_11 q1_12 q1_13
+ q1_14 q1_15 q2_0 q2_1 q2_2 q2_3 q2_4 q2_5
+ q2_6 q2_7 q2_8 q2_9 q2_10 q2_11 q2_12 q2_13
+ q2_14 q2_15 q3_0 q3_1 q3_2 q3_3 q3_4 q3_5
+ q3_6 q3_7 q3_8 q3_9 q3_10 q3_11 q3_12 q3_13
+ q3_14 q3_15 q4_0 q4_1 q4_2 q4_3 q4_4 q4_5
+ q4_6 q4_7 q4_8 q4_9 q4_10 q4_11 q4_12 q4_13
+ q4_14 q4_15 q5_0 q5_1 q5_2 q5_3 q5_4 q5_5
+ q5_6 q5_7 q5_8 q5_9 q5_10 q5_11 q5_12 q5_13
+ q5_14 q5_15 q6_0 q6_1 q6_2 q6_3 q6_4 q6_5
+ q6_6 q6_7 q6_8 q6_9 q6_10 q6_11 q6_12 q6_13
+ q6_14 q6_15 q7_0 q7_1 q7_2 q7_3 q7_4 q7_5
+ q7_6 q7_7 q7_8 q7_9 q7_10 q7_11 q7_12 q7_13
+ q7_14 q7_15 q8_0 q8_1 q8_2 q8_3 q8_4 q8_5
+ q8_6 q8_7 q8_8 q8_9 q8_10 q8_11 q8_12 q8_13
+ q8_14 q8_15 q9_0 q9_1 q9_2 q9_3 q9_4 q9_5
+ q9_6 q9_7 q9_8 q9_9 q9_10 q9_11 q9_12 q9_13
+ q9_14 q9_15 q10_0 q10_1 q10_2 q10_3 q10_4 q10_5
+ q10_6 q10_7 q10_8 q10_9 q10_10 q10_11 q10_12 q10_13
+ q10_14 q10_15 q11_0 q11_1 q11_2 q11_3 q11_4 q11_5
+ q11_6 q11_7 q11_8 q11_9 q11_10 q11_11 q11_12 q11_13
+ q11_14 q11_15 q12_0 q12_1 q12_2 q12_3 q12_4 q12_5
+ q12_6 q12_7 q12_8 q12_9 q12_10 q12_11 q12_12 q12_13
+ q12_14 q12_15 q13_0 q13_1 q13_2 q13_3 q13_4 q13_5
+ q13_6 q13_7 q13_8 q13_9 q13_10 q13_11 q13_12 q13_13
+ q13_14 q13_15 q14_0 q14_1 q14_2 q14_3 q14_4 q14_5
+ q14_6 q14_7 q14_8 q14_9 q14_10 q14_11 q14_12 q14_13
+ q14_14 q14_15

* ------------------------------------------------------------------------------
* Word 0
* ------------------------------------------------------------------------------
xr0c0 bl0 wwl0 rwl0 rwlb0 rl0 q0_0 a0_0 b0_0 vdd vss bitcell
xr0c1 bl1 wwl0 rwl0 rwlb0 rl1 q0_1 a0_1 b0_1 vdd vss bitcell
xr0c2 bl2 wwl0 rwl0 rwlb0 rl2 q0_2 a0_2 b0_2 vdd vss bitcell
xr0c3 bl3 wwl0 rwl0 rwlb0 rl3 q0_3 a0_3 b0_3 vdd vss bitcell
xr0c4 bl4 wwl0 rwl0 rwlb0 rl4 q0_4 a0_4 b0_4 vdd vss bitcell
xr0c5 bl5 wwl0 rwl0 rwlb0 rl5 q0_5 a0_5 b0_5 vdd vss bitcell
xr0c6 bl6 wwl0 rwl0 rwlb0 rl6 q0_6 a0_6 b0_6 vdd vss bitcell
xr0c7 bl7 wwl0 rwl0 rwlb0 rl7 q0_7 a0_7 b0_7 vdd vss bitcell
xr0c8 bl8 wwl0 rwl0 rwlb0 rl8 q0_8 a0_8 b0_8 vdd vss bitcell
xr0c9 bl9 wwl0 rwl0 rwlb0 rl9 q0_9 a0_9 b0_9 vdd vss bitcell
xr0c10 bl10 wwl0 rwl0 rwlb0 rl10 q0_10 a0_10 b0_10 vdd vss bitcell
xr0c11 bl11 wwl0 rwl0 rwlb0 rl11 q0_11 a0_11 b0_11 vdd vss bitcell
xr0c12 bl12 wwl0 rwl0 rwlb0 rl12 q0_12 a0_12 b0_12 vdd vss bitcell
xr0c13 bl13 wwl0 rwl0 rwlb0 rl13 q0_13 a0_13 b0_13 vdd vss bitcell
xr0c14 bl14 wwl0 rwl0 rwlb0 rl14 q0_14 a0_14 b0_14 vdd vss bitcell
xr0c15 bl15 wwl0 rwl0 rwlb0 rl15 q0_15 a0_15 b0_15 vdd vss bitcell

* ------------------------------------------------------------------------------
* Word 1
* ------------------------------------------------------------------------------
xr1c0 bl0 wwl1 rwl1 rwlb1 rl0 q1_0 a1_0 b1_0 vdd vss bitcell
xr1c1 bl1 wwl1 rwl1 rwlb1 rl1 q1_1 a1_1 b1_1 vdd vss bitcell
xr1c2 bl2 wwl1 rwl1 rwlb1 rl2 q1_2 a1_2 b1_2 vdd vss bitcell
xr1c3 bl3 wwl1 rwl1 rwlb1 rl3 q1_3 a1_3 b1_3 vdd vss bitcell
xr1c4 bl4 wwl1 rwl1 rwlb1 rl4 q1_4 a1_4 b1_4 vdd vss bitcell
xr1c5 bl5 wwl1 rwl1 rwlb1 rl5 q1_5 a1_5 b1_5 vdd vss bitcell
xr1c6 bl6 wwl1 rwl1 rwlb1 rl6 q1_6 a1_6 b1_6 vdd vss bitcell
xr1c7 bl7 wwl1 rwl1 rwlb1 rl7 q1_7 a1_7 b1_7 vdd vss bitcell
xr1c8 bl8 wwl1 rwl1 rwlb1 rl8 q1_8 a1_8 b1_8 vdd vss bitcell
xr1c9 bl9 wwl1 rwl1 rwlb1 rl9 q1_9 a1_9 b1_9 vdd vss bitcell
xr1c10 bl10 wwl1 rwl1 rwlb1 rl10 q1_10 a1_10 b1_10 vdd vss bitcell
xr1c11 bl11 wwl1 rwl1 rwlb1 rl11 q1_11 a1_11 b1_11 vdd vss bitcell
xr1c12 bl12 wwl1 rwl1 rwlb1 rl12 q1_12 a1_12 b1_12 vdd vss bitcell
xr1c13 bl13 wwl1 rwl1 rwlb1 rl13 q1_13 a1_13 b1_13 vdd vss bitcell
xr1c14 bl14 wwl1 rwl1 rwlb1 rl14 q1_14 a1_14 b1_14 vdd vss bitcell
xr1c15 bl15 wwl1 rwl1 rwlb1 rl15 q1_15 a1_15 b1_15 vdd vss bitcell

* ------------------------------------------------------------------------------
* Word 2
* ------------------------------------------------------------------------------
xr2c0 bl0 wwl2 rwl2 rwlb2 rl0 q2_0 a2_0 b2_0 vdd vss bitcell
xr2c1 bl1 wwl2 rwl2 rwlb2 rl1 q2_1 a2_1 b2_1 vdd vss bitcell
xr2c2 bl2 wwl2 rwl2 rwlb2 rl2 q2_2 a2_2 b2_2 vdd vss bitcell
xr2c3 bl3 wwl2 rwl2 rwlb2 rl3 q2_3 a2_3 b2_3 vdd vss bitcell
xr2c4 bl4 wwl2 rwl2 rwlb2 rl4 q2_4 a2_4 b2_4 vdd vss bitcell
xr2c5 bl5 wwl2 rwl2 rwlb2 rl5 q2_5 a2_5 b2_5 vdd vss bitcell
xr2c6 bl6 wwl2 rwl2 rwlb2 rl6 q2_6 a2_6 b2_6 vdd vss bitcell
xr2c7 bl7 wwl2 rwl2 rwlb2 rl7 q2_7 a2_7 b2_7 vdd vss bitcell
xr2c8 bl8 wwl2 rwl2 rwlb2 rl8 q2_8 a2_8 b2_8 vdd vss bitcell
xr2c9 bl9 wwl2 rwl2 rwlb2 rl9 q2_9 a2_9 b2_9 vdd vss bitcell
xr2c10 bl10 wwl2 rwl2 rwlb2 rl10 q2_10 a2_10 b2_10 vdd vss bitcell
xr2c11 bl11 wwl2 rwl2 rwlb2 rl11 q2_11 a2_11 b2_11 vdd vss bitcell
xr2c12 bl12 wwl2 rwl2 rwlb2 rl12 q2_12 a2_12 b2_12 vdd vss bitcell
xr2c13 bl13 wwl2 rwl2 rwlb2 rl13 q2_13 a2_13 b2_13 vdd vss bitcell
xr2c14 bl14 wwl2 rwl2 rwlb2 rl14 q2_14 a2_14 b2_14 vdd vss bitcell
xr2c15 bl15 wwl2 rwl2 rwlb2 rl15 q2_15 a2_15 b2_15 vdd vss bitcell

* ------------------------------------------------------------------------------
* Word 3
* ------------------------------------------------------------------------------
xr3c0 bl0 wwl3 rwl3 rwlb3 rl0 q3_0 a3_0 b3_0 vdd vss bitcell
xr3c1 bl1 wwl3 rwl3 rwlb3 rl1 q3_1 a3_1 b3_1 vdd vss bitcell
xr3c2 bl2 wwl3 rwl3 rwlb3 rl2 q3_2 a3_2 b3_2 vdd vss bitcell
xr3c3 bl3 wwl3 rwl3 rwlb3 rl3 q3_3 a3_3 b3_3 vdd vss bitcell
xr3c4 bl4 wwl3 rwl3 rwlb3 rl4 q3_4 a3_4 b3_4 vdd vss bitcell
xr3c5 bl5 wwl3 rwl3 rwlb3 rl5 q3_5 a3_5 b3_5 vdd vss bitcell
xr3c6 bl6 wwl3 rwl3 rwlb3 rl6 q3_6 a3_6 b3_6 vdd vss bitcell
xr3c7 bl7 wwl3 rwl3 rwlb3 rl7 q3_7 a3_7 b3_7 vdd vss bitcell
xr3c8 bl8 wwl3 rwl3 rwlb3 rl8 q3_8 a3_8 b3_8 vdd vss bitcell
xr3c9 bl9 wwl3 rwl3 rwlb3 rl9 q3_9 a3_9 b3_9 vdd vss bitcell
xr3c10 bl10 wwl3 rwl3 rwlb3 rl10 q3_10 a3_10 b3_10 vdd vss bitcell
xr3c11 bl11 wwl3 rwl3 rwlb3 rl11 q3_11 a3_11 b3_11 vdd vss bitcell
xr3c12 bl12 wwl3 rwl3 rwlb3 rl12 q3_12 a3_12 b3_12 vdd vss bitcell
xr3c13 bl13 wwl3 rwl3 rwlb3 rl13 q3_13 a3_13 b3_13 vdd vss bitcell
xr3c14 bl14 wwl3 rwl3 rwlb3 rl14 q3_14 a3_14 b3_14 vdd vss bitcell
xr3c15 bl15 wwl3 rwl3 rwlb3 rl15 q3_15 a3_15 b3_15 vdd vss bitcell

* ------------------------------------------------------------------------------
* Word 4
* ------------------------------------------------------------------------------
xr4c0 bl0 wwl4 rwl4 rwlb4 rl0 q4_0 a4_0 b4_0 vdd vss bitcell
xr4c1 bl1 wwl4 rwl4 rwlb4 rl1 q4_1 a4_1 b4_1 vdd vss bitcell
xr4c2 bl2 wwl4 rwl4 rwlb4 rl2 q4_2 a4_2 b4_2 vdd vss bitcell
xr4c3 bl3 wwl4 rwl4 rwlb4 rl3 q4_3 a4_3 b4_3 vdd vss bitcell
xr4c4 bl4 wwl4 rwl4 rwlb4 rl4 q4_4 a4_4 b4_4 vdd vss bitcell
xr4c5 bl5 wwl4 rwl4 rwlb4 rl5 q4_5 a4_5 b4_5 vdd vss bitcell
xr4c6 bl6 wwl4 rwl4 rwlb4 rl6 q4_6 a4_6 b4_6 vdd vss bitcell
xr4c7 bl7 wwl4 rwl4 rwlb4 rl7 q4_7 a4_7 b4_7 vdd vss bitcell
xr4c8 bl8 wwl4 rwl4 rwlb4 rl8 q4_8 a4_8 b4_8 vdd vss bitcell
xr4c9 bl9 wwl4 rwl4 rwlb4 rl9 q4_9 a4_9 b4_9 vdd vss bitcell
xr4c10 bl10 wwl4 rwl4 rwlb4 rl10 q4_10 a4_10 b4_10 vdd vss bitcell
xr4c11 bl11 wwl4 rwl4 rwlb4 rl11 q4_11 a4_11 b4_11 vdd vss bitcell
xr4c12 bl12 wwl4 rwl4 rwlb4 rl12 q4_12 a4_12 b4_12 vdd vss bitcell
xr4c13 bl13 wwl4 rwl4 rwlb4 rl13 q4_13 a4_13 b4_13 vdd vss bitcell
xr4c14 bl14 wwl4 rwl4 rwlb4 rl14 q4_14 a4_14 b4_14 vdd vss bitcell
xr4c15 bl15 wwl4 rwl4 rwlb4 rl15 q4_15 a4_15 b4_15 vdd vss bitcell

* ------------------------------------------------------------------------------
* Word 5
* ------------------------------------------------------------------------------
xr5c0 bl0 wwl5 rwl5 rwlb5 rl0 q5_0 a5_0 b5_0 vdd vss bitcell
xr5c1 bl1 wwl5 rwl5 rwlb5 rl1 q5_1 a5_1 b5_1 vdd vss bitcell
xr5c2 bl2 wwl5 rwl5 rwlb5 rl2 q5_2 a5_2 b5_2 vdd vss bitcell
xr5c3 bl3 wwl5 rwl5 rwlb5 rl3 q5_3 a5_3 b5_3 vdd vss bitcell
xr5c4 bl4 wwl5 rwl5 rwlb5 rl4 q5_4 a5_4 b5_4 vdd vss bitcell
xr5c5 bl5 wwl5 rwl5 rwlb5 rl5 q5_5 a5_5 b5_5 vdd vss bitcell
xr5c6 bl6 wwl5 rwl5 rwlb5 rl6 q5_6 a5_6 b5_6 vdd vss bitcell
xr5c7 bl7 wwl5 rwl5 rwlb5 rl7 q5_7 a5_7 b5_7 vdd vss bitcell
xr5c8 bl8 wwl5 rwl5 rwlb5 rl8 q5_8 a5_8 b5_8 vdd vss bitcell
xr5c9 bl9 wwl5 rwl5 rwlb5 rl9 q5_9 a5_9 b5_9 vdd vss bitcell
xr5c10 bl10 wwl5 rwl5 rwlb5 rl10 q5_10 a5_10 b5_10 vdd vss bitcell
xr5c11 bl11 wwl5 rwl5 rwlb5 rl11 q5_11 a5_11 b5_11 vdd vss bitcell
xr5c12 bl12 wwl5 rwl5 rwlb5 rl12 q5_12 a5_12 b5_12 vdd vss bitcell
xr5c13 bl13 wwl5 rwl5 rwlb5 rl13 q5_13 a5_13 b5_13 vdd vss bitcell
xr5c14 bl14 wwl5 rwl5 rwlb5 rl14 q5_14 a5_14 b5_14 vdd vss bitcell
xr5c15 bl15 wwl5 rwl5 rwlb5 rl15 q5_15 a5_15 b5_15 vdd vss bitcell

* ------------------------------------------------------------------------------
* Word 6
* ------------------------------------------------------------------------------
xr6c0 bl0 wwl6 rwl6 rwlb6 rl0 q6_0 a6_0 b6_0 vdd vss bitcell
xr6c1 bl1 wwl6 rwl6 rwlb6 rl1 q6_1 a6_1 b6_1 vdd vss bitcell
xr6c2 bl2 wwl6 rwl6 rwlb6 rl2 q6_2 a6_2 b6_2 vdd vss bitcell
xr6c3 bl3 wwl6 rwl6 rwlb6 rl3 q6_3 a6_3 b6_3 vdd vss bitcell
xr6c4 bl4 wwl6 rwl6 rwlb6 rl4 q6_4 a6_4 b6_4 vdd vss bitcell
xr6c5 bl5 wwl6 rwl6 rwlb6 rl5 q6_5 a6_5 b6_5 vdd vss bitcell
xr6c6 bl6 wwl6 rwl6 rwlb6 rl6 q6_6 a6_6 b6_6 vdd vss bitcell
xr6c7 bl7 wwl6 rwl6 rwlb6 rl7 q6_7 a6_7 b6_7 vdd vss bitcell
xr6c8 bl8 wwl6 rwl6 rwlb6 rl8 q6_8 a6_8 b6_8 vdd vss bitcell
xr6c9 bl9 wwl6 rwl6 rwlb6 rl9 q6_9 a6_9 b6_9 vdd vss bitcell
xr6c10 bl10 wwl6 rwl6 rwlb6 rl10 q6_10 a6_10 b6_10 vdd vss bitcell
xr6c11 bl11 wwl6 rwl6 rwlb6 rl11 q6_11 a6_11 b6_11 vdd vss bitcell
xr6c12 bl12 wwl6 rwl6 rwlb6 rl12 q6_12 a6_12 b6_12 vdd vss bitcell
xr6c13 bl13 wwl6 rwl6 rwlb6 rl13 q6_13 a6_13 b6_13 vdd vss bitcell
xr6c14 bl14 wwl6 rwl6 rwlb6 rl14 q6_14 a6_14 b6_14 vdd vss bitcell
xr6c15 bl15 wwl6 rwl6 rwlb6 rl15 q6_15 a6_15 b6_15 vdd vss bitcell

* ------------------------------------------------------------------------------
* Word 7
* ------------------------------------------------------------------------------
xr7c0 bl0 wwl7 rwl7 rwlb7 rl0 q7_0 a7_0 b7_0 vdd vss bitcell
xr7c1 bl1 wwl7 rwl7 rwlb7 rl1 q7_1 a7_1 b7_1 vdd vss bitcell
xr7c2 bl2 wwl7 rwl7 rwlb7 rl2 q7_2 a7_2 b7_2 vdd vss bitcell
xr7c3 bl3 wwl7 rwl7 rwlb7 rl3 q7_3 a7_3 b7_3 vdd vss bitcell
xr7c4 bl4 wwl7 rwl7 rwlb7 rl4 q7_4 a7_4 b7_4 vdd vss bitcell
xr7c5 bl5 wwl7 rwl7 rwlb7 rl5 q7_5 a7_5 b7_5 vdd vss bitcell
xr7c6 bl6 wwl7 rwl7 rwlb7 rl6 q7_6 a7_6 b7_6 vdd vss bitcell
xr7c7 bl7 wwl7 rwl7 rwlb7 rl7 q7_7 a7_7 b7_7 vdd vss bitcell
xr7c8 bl8 wwl7 rwl7 rwlb7 rl8 q7_8 a7_8 b7_8 vdd vss bitcell
xr7c9 bl9 wwl7 rwl7 rwlb7 rl9 q7_9 a7_9 b7_9 vdd vss bitcell
xr7c10 bl10 wwl7 rwl7 rwlb7 rl10 q7_10 a7_10 b7_10 vdd vss bitcell
xr7c11 bl11 wwl7 rwl7 rwlb7 rl11 q7_11 a7_11 b7_11 vdd vss bitcell
xr7c12 bl12 wwl7 rwl7 rwlb7 rl12 q7_12 a7_12 b7_12 vdd vss bitcell
xr7c13 bl13 wwl7 rwl7 rwlb7 rl13 q7_13 a7_13 b7_13 vdd vss bitcell
xr7c14 bl14 wwl7 rwl7 rwlb7 rl14 q7_14 a7_14 b7_14 vdd vss bitcell
xr7c15 bl15 wwl7 rwl7 rwlb7 rl15 q7_15 a7_15 b7_15 vdd vss bitcell

* ------------------------------------------------------------------------------
* Word 8
* ------------------------------------------------------------------------------
xr8c0 bl0 wwl8 rwl8 rwlb8 rl0 q8_0 a8_0 b8_0 vdd vss bitcell
xr8c1 bl1 wwl8 rwl8 rwlb8 rl1 q8_1 a8_1 b8_1 vdd vss bitcell
xr8c2 bl2 wwl8 rwl8 rwlb8 rl2 q8_2 a8_2 b8_2 vdd vss bitcell
xr8c3 bl3 wwl8 rwl8 rwlb8 rl3 q8_3 a8_3 b8_3 vdd vss bitcell
xr8c4 bl4 wwl8 rwl8 rwlb8 rl4 q8_4 a8_4 b8_4 vdd vss bitcell
xr8c5 bl5 wwl8 rwl8 rwlb8 rl5 q8_5 a8_5 b8_5 vdd vss bitcell
xr8c6 bl6 wwl8 rwl8 rwlb8 rl6 q8_6 a8_6 b8_6 vdd vss bitcell
xr8c7 bl7 wwl8 rwl8 rwlb8 rl7 q8_7 a8_7 b8_7 vdd vss bitcell
xr8c8 bl8 wwl8 rwl8 rwlb8 rl8 q8_8 a8_8 b8_8 vdd vss bitcell
xr8c9 bl9 wwl8 rwl8 rwlb8 rl9 q8_9 a8_9 b8_9 vdd vss bitcell
xr8c10 bl10 wwl8 rwl8 rwlb8 rl10 q8_10 a8_10 b8_10 vdd vss bitcell
xr8c11 bl11 wwl8 rwl8 rwlb8 rl11 q8_11 a8_11 b8_11 vdd vss bitcell
xr8c12 bl12 wwl8 rwl8 rwlb8 rl12 q8_12 a8_12 b8_12 vdd vss bitcell
xr8c13 bl13 wwl8 rwl8 rwlb8 rl13 q8_13 a8_13 b8_13 vdd vss bitcell
xr8c14 bl14 wwl8 rwl8 rwlb8 rl14 q8_14 a8_14 b8_14 vdd vss bitcell
xr8c15 bl15 wwl8 rwl8 rwlb8 rl15 q8_15 a8_15 b8_15 vdd vss bitcell

* ------------------------------------------------------------------------------
* Word 9
* ------------------------------------------------------------------------------
xr9c0 bl0 wwl9 rwl9 rwlb9 rl0 q9_0 a9_0 b9_0 vdd vss bitcell
xr9c1 bl1 wwl9 rwl9 rwlb9 rl1 q9_1 a9_1 b9_1 vdd vss bitcell
xr9c2 bl2 wwl9 rwl9 rwlb9 rl2 q9_2 a9_2 b9_2 vdd vss bitcell
xr9c3 bl3 wwl9 rwl9 rwlb9 rl3 q9_3 a9_3 b9_3 vdd vss bitcell
xr9c4 bl4 wwl9 rwl9 rwlb9 rl4 q9_4 a9_4 b9_4 vdd vss bitcell
xr9c5 bl5 wwl9 rwl9 rwlb9 rl5 q9_5 a9_5 b9_5 vdd vss bitcell
xr9c6 bl6 wwl9 rwl9 rwlb9 rl6 q9_6 a9_6 b9_6 vdd vss bitcell
xr9c7 bl7 wwl9 rwl9 rwlb9 rl7 q9_7 a9_7 b9_7 vdd vss bitcell
xr9c8 bl8 wwl9 rwl9 rwlb9 rl8 q9_8 a9_8 b9_8 vdd vss bitcell
xr9c9 bl9 wwl9 rwl9 rwlb9 rl9 q9_9 a9_9 b9_9 vdd vss bitcell
xr9c10 bl10 wwl9 rwl9 rwlb9 rl10 q9_10 a9_10 b9_10 vdd vss bitcell
xr9c11 bl11 wwl9 rwl9 rwlb9 rl11 q9_11 a9_11 b9_11 vdd vss bitcell
xr9c12 bl12 wwl9 rwl9 rwlb9 rl12 q9_12 a9_12 b9_12 vdd vss bitcell
xr9c13 bl13 wwl9 rwl9 rwlb9 rl13 q9_13 a9_13 b9_13 vdd vss bitcell
xr9c14 bl14 wwl9 rwl9 rwlb9 rl14 q9_14 a9_14 b9_14 vdd vss bitcell
xr9c15 bl15 wwl9 rwl9 rwlb9 rl15 q9_15 a9_15 b9_15 vdd vss bitcell

* ------------------------------------------------------------------------------
* Word 10
* ------------------------------------------------------------------------------
xr10c0 bl0 wwl10 rwl10 rwlb10 rl0 q10_0 a10_0 b10_0 vdd vss bitcell
xr10c1 bl1 wwl10 rwl10 rwlb10 rl1 q10_1 a10_1 b10_1 vdd vss bitcell
xr10c2 bl2 wwl10 rwl10 rwlb10 rl2 q10_2 a10_2 b10_2 vdd vss bitcell
xr10c3 bl3 wwl10 rwl10 rwlb10 rl3 q10_3 a10_3 b10_3 vdd vss bitcell
xr10c4 bl4 wwl10 rwl10 rwlb10 rl4 q10_4 a10_4 b10_4 vdd vss bitcell
xr10c5 bl5 wwl10 rwl10 rwlb10 rl5 q10_5 a10_5 b10_5 vdd vss bitcell
xr10c6 bl6 wwl10 rwl10 rwlb10 rl6 q10_6 a10_6 b10_6 vdd vss bitcell
xr10c7 bl7 wwl10 rwl10 rwlb10 rl7 q10_7 a10_7 b10_7 vdd vss bitcell
xr10c8 bl8 wwl10 rwl10 rwlb10 rl8 q10_8 a10_8 b10_8 vdd vss bitcell
xr10c9 bl9 wwl10 rwl10 rwlb10 rl9 q10_9 a10_9 b10_9 vdd vss bitcell
xr10c10 bl10 wwl10 rwl10 rwlb10 rl10 q10_10 a10_10 b10_10 vdd vss bitcell
xr10c11 bl11 wwl10 rwl10 rwlb10 rl11 q10_11 a10_11 b10_11 vdd vss bitcell
xr10c12 bl12 wwl10 rwl10 rwlb10 rl12 q10_12 a10_12 b10_12 vdd vss bitcell
xr10c13 bl13 wwl10 rwl10 rwlb10 rl13 q10_13 a10_13 b10_13 vdd vss bitcell
xr10c14 bl14 wwl10 rwl10 rwlb10 rl14 q10_14 a10_14 b10_14 vdd vss bitcell
xr10c15 bl15 wwl10 rwl10 rwlb10 rl15 q10_15 a10_15 b10_15 vdd vss bitcell

* ------------------------------------------------------------------------------
* Word 11
* ------------------------------------------------------------------------------
xr11c0 bl0 wwl11 rwl11 rwlb11 rl0 q11_0 a11_0 b11_0 vdd vss bitcell
xr11c1 bl1 wwl11 rwl11 rwlb11 rl1 q11_1 a11_1 b11_1 vdd vss bitcell
xr11c2 bl2 wwl11 rwl11 rwlb11 rl2 q11_2 a11_2 b11_2 vdd vss bitcell
xr11c3 bl3 wwl11 rwl11 rwlb11 rl3 q11_3 a11_3 b11_3 vdd vss bitcell
xr11c4 bl4 wwl11 rwl11 rwlb11 rl4 q11_4 a11_4 b11_4 vdd vss bitcell
xr11c5 bl5 wwl11 rwl11 rwlb11 rl5 q11_5 a11_5 b11_5 vdd vss bitcell
xr11c6 bl6 wwl11 rwl11 rwlb11 rl6 q11_6 a11_6 b11_6 vdd vss bitcell
xr11c7 bl7 wwl11 rwl11 rwlb11 rl7 q11_7 a11_7 b11_7 vdd vss bitcell
xr11c8 bl8 wwl11 rwl11 rwlb11 rl8 q11_8 a11_8 b11_8 vdd vss bitcell
xr11c9 bl9 wwl11 rwl11 rwlb11 rl9 q11_9 a11_9 b11_9 vdd vss bitcell
xr11c10 bl10 wwl11 rwl11 rwlb11 rl10 q11_10 a11_10 b11_10 vdd vss bitcell
xr11c11 bl11 wwl11 rwl11 rwlb11 rl11 q11_11 a11_11 b11_11 vdd vss bitcell
xr11c12 bl12 wwl11 rwl11 rwlb11 rl12 q11_12 a11_12 b11_12 vdd vss bitcell
xr11c13 bl13 wwl11 rwl11 rwlb11 rl13 q11_13 a11_13 b11_13 vdd vss bitcell
xr11c14 bl14 wwl11 rwl11 rwlb11 rl14 q11_14 a11_14 b11_14 vdd vss bitcell
xr11c15 bl15 wwl11 rwl11 rwlb11 rl15 q11_15 a11_15 b11_15 vdd vss bitcell

* ------------------------------------------------------------------------------
* Word 12
* ------------------------------------------------------------------------------
xr12c0 bl0 wwl12 rwl12 rwlb12 rl0 q12_0 a12_0 b12_0 vdd vss bitcell
xr12c1 bl1 wwl12 rwl12 rwlb12 rl1 q12_1 a12_1 b12_1 vdd vss bitcell
xr12c2 bl2 wwl12 rwl12 rwlb12 rl2 q12_2 a12_2 b12_2 vdd vss bitcell
xr12c3 bl3 wwl12 rwl12 rwlb12 rl3 q12_3 a12_3 b12_3 vdd vss bitcell
xr12c4 bl4 wwl12 rwl12 rwlb12 rl4 q12_4 a12_4 b12_4 vdd vss bitcell
xr12c5 bl5 wwl12 rwl12 rwlb12 rl5 q12_5 a12_5 b12_5 vdd vss bitcell
xr12c6 bl6 wwl12 rwl12 rwlb12 rl6 q12_6 a12_6 b12_6 vdd vss bitcell
xr12c7 bl7 wwl12 rwl12 rwlb12 rl7 q12_7 a12_7 b12_7 vdd vss bitcell
xr12c8 bl8 wwl12 rwl12 rwlb12 rl8 q12_8 a12_8 b12_8 vdd vss bitcell
xr12c9 bl9 wwl12 rwl12 rwlb12 rl9 q12_9 a12_9 b12_9 vdd vss bitcell
xr12c10 bl10 wwl12 rwl12 rwlb12 rl10 q12_10 a12_10 b12_10 vdd vss bitcell
xr12c11 bl11 wwl12 rwl12 rwlb12 rl11 q12_11 a12_11 b12_11 vdd vss bitcell
xr12c12 bl12 wwl12 rwl12 rwlb12 rl12 q12_12 a12_12 b12_12 vdd vss bitcell
xr12c13 bl13 wwl12 rwl12 rwlb12 rl13 q12_13 a12_13 b12_13 vdd vss bitcell
xr12c14 bl14 wwl12 rwl12 rwlb12 rl14 q12_14 a12_14 b12_14 vdd vss bitcell
xr12c15 bl15 wwl12 rwl12 rwlb12 rl15 q12_15 a12_15 b12_15 vdd vss bitcell

* ------------------------------------------------------------------------------
* Word 13
* ------------------------------------------------------------------------------
xr13c0 bl0 wwl13 rwl13 rwlb13 rl0 q13_0 a13_0 b13_0 vdd vss bitcell
xr13c1 bl1 wwl13 rwl13 rwlb13 rl1 q13_1 a13_1 b13_1 vdd vss bitcell
xr13c2 bl2 wwl13 rwl13 rwlb13 rl2 q13_2 a13_2 b13_2 vdd vss bitcell
xr13c3 bl3 wwl13 rwl13 rwlb13 rl3 q13_3 a13_3 b13_3 vdd vss bitcell
xr13c4 bl4 wwl13 rwl13 rwlb13 rl4 q13_4 a13_4 b13_4 vdd vss bitcell
xr13c5 bl5 wwl13 rwl13 rwlb13 rl5 q13_5 a13_5 b13_5 vdd vss bitcell
xr13c6 bl6 wwl13 rwl13 rwlb13 rl6 q13_6 a13_6 b13_6 vdd vss bitcell
xr13c7 bl7 wwl13 rwl13 rwlb13 rl7 q13_7 a13_7 b13_7 vdd vss bitcell
xr13c8 bl8 wwl13 rwl13 rwlb13 rl8 q13_8 a13_8 b13_8 vdd vss bitcell
xr13c9 bl9 wwl13 rwl13 rwlb13 rl9 q13_9 a13_9 b13_9 vdd vss bitcell
xr13c10 bl10 wwl13 rwl13 rwlb13 rl10 q13_10 a13_10 b13_10 vdd vss bitcell
xr13c11 bl11 wwl13 rwl13 rwlb13 rl11 q13_11 a13_11 b13_11 vdd vss bitcell
xr13c12 bl12 wwl13 rwl13 rwlb13 rl12 q13_12 a13_12 b13_12 vdd vss bitcell
xr13c13 bl13 wwl13 rwl13 rwlb13 rl13 q13_13 a13_13 b13_13 vdd vss bitcell
xr13c14 bl14 wwl13 rwl13 rwlb13 rl14 q13_14 a13_14 b13_14 vdd vss bitcell
xr13c15 bl15 wwl13 rwl13 rwlb13 rl15 q13_15 a13_15 b13_15 vdd vss bitcell

* ------------------------------------------------------------------------------
* Word 14
* ------------------------------------------------------------------------------
xr14c0 bl0 wwl14 rwl14 rwlb14 rl0 q14_0 a14_0 b14_0 vdd vss bitcell
xr14c1 bl1 wwl14 rwl14 rwlb14 rl1 q14_1 a14_1 b14_1 vdd vss bitcell
xr14c2 bl2 wwl14 rwl14 rwlb14 rl2 q14_2 a14_2 b14_2 vdd vss bitcell
xr14c3 bl3 wwl14 rwl14 rwlb14 rl3 q14_3 a14_3 b14_3 vdd vss bitcell
xr14c4 bl4 wwl14 rwl14 rwlb14 rl4 q14_4 a14_4 b14_4 vdd vss bitcell
xr14c5 bl5 wwl14 rwl14 rwlb14 rl5 q14_5 a14_5 b14_5 vdd vss bitcell
xr14c6 bl6 wwl14 rwl14 rwlb14 rl6 q14_6 a14_6 b14_6 vdd vss bitcell
xr14c7 bl7 wwl14 rwl14 rwlb14 rl7 q14_7 a14_7 b14_7 vdd vss bitcell
xr14c8 bl8 wwl14 rwl14 rwlb14 rl8 q14_8 a14_8 b14_8 vdd vss bitcell
xr14c9 bl9 wwl14 rwl14 rwlb14 rl9 q14_9 a14_9 b14_9 vdd vss bitcell
xr14c10 bl10 wwl14 rwl14 rwlb14 rl10 q14_10 a14_10 b14_10 vdd vss bitcell
xr14c11 bl11 wwl14 rwl14 rwlb14 rl11 q14_11 a14_11 b14_11 vdd vss bitcell
xr14c12 bl12 wwl14 rwl14 rwlb14 rl12 q14_12 a14_12 b14_12 vdd vss bitcell
xr14c13 bl13 wwl14 rwl14 rwlb14 rl13 q14_13 a14_13 b14_13 vdd vss bitcell
xr14c14 bl14 wwl14 rwl14 rwlb14 rl14 q14_14 a14_14 b14_14 vdd vss bitcell
xr14c15 bl15 wwl14 rwl14 rwlb14 rl15 q14_15 a14_15 b14_15 vdd vss bitcell

* ------------------------------------------------------------------------------
* Word 15
* ------------------------------------------------------------------------------
xr15c0 bl0 wwl15 rwl15 rwlb15 rl0 q15_0 a15_0 b15_0 vdd vss bitcell
xr15c1 bl1 wwl15 rwl15 rwlb15 rl1 q15_1 a15_1 b15_1 vdd vss bitcell
xr15c2 bl2 wwl15 rwl15 rwlb15 rl2 q15_2 a15_2 b15_2 vdd vss bitcell
xr15c3 bl3 wwl15 rwl15 rwlb15 rl3 q15_3 a15_3 b15_3 vdd vss bitcell
xr15c4 bl4 wwl15 rwl15 rwlb15 rl4 q15_4 a15_4 b15_4 vdd vss bitcell
xr15c5 bl5 wwl15 rwl15 rwlb15 rl5 q15_5 a15_5 b15_5 vdd vss bitcell
xr15c6 bl6 wwl15 rwl15 rwlb15 rl6 q15_6 a15_6 b15_6 vdd vss bitcell
xr15c7 bl7 wwl15 rwl15 rwlb15 rl7 q15_7 a15_7 b15_7 vdd vss bitcell
xr15c8 bl8 wwl15 rwl15 rwlb15 rl8 q15_8 a15_8 b15_8 vdd vss bitcell
xr15c9 bl9 wwl15 rwl15 rwlb15 rl9 q15_9 a15_9 b15_9 vdd vss bitcell
xr15c10 bl10 wwl15 rwl15 rwlb15 rl10 q15_10 a15_10 b15_10 vdd vss bitcell
xr15c11 bl11 wwl15 rwl15 rwlb15 rl11 q15_11 a15_11 b15_11 vdd vss bitcell
xr15c12 bl12 wwl15 rwl15 rwlb15 rl12 q15_12 a15_12 b15_12 vdd vss bitcell
xr15c13 bl13 wwl15 rwl15 rwlb15 rl13 q15_13 a15_13 b15_13 vdd vss bitcell
xr15c14 bl14 wwl15 rwl15 rwlb15 rl14 q15_14 a15_14 b15_14 vdd vss bitcell
xr15c15 bl15 wwl15 rwl15 rwlb15 rl15 q15_15 a15_15 b15_15 vdd vss bitcell

.ends array
