* ==============================================================================
* sessiletrimram.sp 16-word by 16-bit trim register macro
* ==============================================================================
* Typed out by make_netlists.py; edit the script, not this file.

.subckt sessiletrimram
+ vdd vss clk en we a0 a1 a2
+ a3 d0 d1 d2 d3 d4 d5 d6
+ d7 d8 d9 d10 d11 d12 d13 d14
+ d15 dly0 dly1 dly2 dout0 dout1 dout2 dout3
+ dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
+ dout12 dout13 dout14 dout15 q0_0 q0_1 q0_2 q0_3
+ q0_4 q0_5 q0_6 q0_7 q0_8 q0_9 q0_10 q0_11
+ q0_12 q0_13 q0_14 q0_15 q1_0 q1_1 q1_2 q1_3
+ q1_4 q1_5 q1_6 q1_7 q1_8 q1_9 q1_10 q1_11
+ q1_12 q1_13 q1_14 q1_15 q2_0 q2_1 q2_2 q2_3
+ q2_4 q2_5 q2_6 q2_7 q2_8 q2_9 q2_10 q2_11
+ q2_12 q2_13 q2_14 q2_15 q3_0 q3_1 q3_2 q3_3
+ q3_4 q3_5 q3_6 q3_7 q3_8 q3_9 q3_10 q3_11
+ q3_12 q3_13 q3_14 q3_15 q4_0 q4_1 q4_2 q4_3
+ q4_4 q4_5 q4_6 q4_7 q4_8 q4_9 q4_10 q4_11
+ q4_12 q4_13 q4_14 q4_15 q5_0 q5_1 q5_2 q5_3
+ q5_4 q5_5 q5_6 q5_7 q5_8 q5_9 q5_10 q5_11
+ q5_12 q5_13 q5_14 q5_15 q6_0 q6_1 q6_2 q6_3
+ q6_4 q6_5 q6_6 q6_7 q6_8 q6_9 q6_10 q6_11
+ q6_12 q6_13 q6_14 q6_15 q7_0 q7_1 q7_2 q7_3
+ q7_4 q7_5 q7_6 q7_7 q7_8 q7_9 q7_10 q7_11
+ q7_12 q7_13 q7_14 q7_15 q8_0 q8_1 q8_2 q8_3
+ q8_4 q8_5 q8_6 q8_7 q8_8 q8_9 q8_10 q8_11
+ q8_12 q8_13 q8_14 q8_15 q9_0 q9_1 q9_2 q9_3
+ q9_4 q9_5 q9_6 q9_7 q9_8 q9_9 q9_10 q9_11
+ q9_12 q9_13 q9_14 q9_15 q10_0 q10_1 q10_2 q10_3
+ q10_4 q10_5 q10_6 q10_7 q10_8 q10_9 q10_10 q10_11
+ q10_12 q10_13 q10_14 q10_15 q11_0 q11_1 q11_2 q11_3
+ q11_4 q11_5 q11_6 q11_7 q11_8 q11_9 q11_10 q11_11
+ q11_12 q11_13 q11_14 q11_15 q12_0 q12_1 q12_2 q12_3
+ q12_4 q12_5 q12_6 q12_7 q12_8 q12_9 q12_10 q12_11
+ q12_12 q12_13 q12_14 q12_15 q13_0 q13_1 q13_2 q13_3
+ q13_4 q13_5 q13_6 q13_7 q13_8 q13_9 q13_10 q13_11
+ q13_12 q13_13 q13_14 q13_15 q14_0 q14_1 q14_2 q14_3
+ q14_4 q14_5 q14_6 q14_7 q14_8 q14_9 q14_10 q14_11
+ q14_12 q14_13 q14_14 q14_15

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
xcontrol clk en we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7
+ d8 d9 d10 d11 d12 d13 d14 d15
+ wl_end rwwl rbl1 aq0 aq1 aq2 aq3 dq0
+ dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8
+ dq9 dq10 dq11 dq12 dq13 dq14 dq15 wlen
+ wlenb blen rden rdenb clear run vdd vss
+ control

* ------------------------------------------------------------------------------
* Row decoder
* ------------------------------------------------------------------------------
xdecoder aq0 aq1 aq2 aq3 wlenb rdenb
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7
+ wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
+ rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7
+ rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vdd vss row_decoder

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------
xarray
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
+ q14_14 q14_15 array

* ------------------------------------------------------------------------------
* Write drivers
* ------------------------------------------------------------------------------
xwrite0 dq0 blen bl0 vdd vss write_driver
xwrite1 dq1 blen bl1 vdd vss write_driver
xwrite2 dq2 blen bl2 vdd vss write_driver
xwrite3 dq3 blen bl3 vdd vss write_driver
xwrite4 dq4 blen bl4 vdd vss write_driver
xwrite5 dq5 blen bl5 vdd vss write_driver
xwrite6 dq6 blen bl6 vdd vss write_driver
xwrite7 dq7 blen bl7 vdd vss write_driver
xwrite8 dq8 blen bl8 vdd vss write_driver
xwrite9 dq9 blen bl9 vdd vss write_driver
xwrite10 dq10 blen bl10 vdd vss write_driver
xwrite11 dq11 blen bl11 vdd vss write_driver
xwrite12 dq12 blen bl12 vdd vss write_driver
xwrite13 dq13 blen bl13 vdd vss write_driver
xwrite14 dq14 blen bl14 vdd vss write_driver
xwrite15 dq15 blen bl15 vdd vss write_driver
xwrite_r1 vdd blen rbl1 vdd vss write_driver
xwrite_r0 vss blen rbl0 vdd vss write_driver

* ------------------------------------------------------------------------------
* Replica column, detector and guard delay
* ------------------------------------------------------------------------------
xreplica wlenb rbl1 rbl0 clear r1q r1b r0q r0b rwwl vdd vss replica_column
xcompletion wlen r1q r1b r0q r0b done vdd vss completion
xguard done wlen run dly0 dly1 dly2 wl_end vdd vss guard_delay

* ------------------------------------------------------------------------------
* Read path
* ------------------------------------------------------------------------------
xlatch0 rl0 rden dout0 vdd vss read_latch
xlatch1 rl1 rden dout1 vdd vss read_latch
xlatch2 rl2 rden dout2 vdd vss read_latch
xlatch3 rl3 rden dout3 vdd vss read_latch
xlatch4 rl4 rden dout4 vdd vss read_latch
xlatch5 rl5 rden dout5 vdd vss read_latch
xlatch6 rl6 rden dout6 vdd vss read_latch
xlatch7 rl7 rden dout7 vdd vss read_latch
xlatch8 rl8 rden dout8 vdd vss read_latch
xlatch9 rl9 rden dout9 vdd vss read_latch
xlatch10 rl10 rden dout10 vdd vss read_latch
xlatch11 rl11 rden dout11 vdd vss read_latch
xlatch12 rl12 rden dout12 vdd vss read_latch
xlatch13 rl13 rden dout13 vdd vss read_latch
xlatch14 rl14 rden dout14 vdd vss read_latch
xlatch15 rl15 rden dout15 vdd vss read_latch

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cwire_wwl0   wwl0   vss 30f
cwire_rwl0   rwl0   vss 30f
cwire_rwlb0  rwlb0  vss 30f
cwire_wwl1   wwl1   vss 30f
cwire_rwl1   rwl1   vss 30f
cwire_rwlb1  rwlb1  vss 30f
cwire_wwl2   wwl2   vss 30f
cwire_rwl2   rwl2   vss 30f
cwire_rwlb2  rwlb2  vss 30f
cwire_wwl3   wwl3   vss 30f
cwire_rwl3   rwl3   vss 30f
cwire_rwlb3  rwlb3  vss 30f
cwire_wwl4   wwl4   vss 30f
cwire_rwl4   rwl4   vss 30f
cwire_rwlb4  rwlb4  vss 30f
cwire_wwl5   wwl5   vss 30f
cwire_rwl5   rwl5   vss 30f
cwire_rwlb5  rwlb5  vss 30f
cwire_wwl6   wwl6   vss 30f
cwire_rwl6   rwl6   vss 30f
cwire_rwlb6  rwlb6  vss 30f
cwire_wwl7   wwl7   vss 30f
cwire_rwl7   rwl7   vss 30f
cwire_rwlb7  rwlb7  vss 30f
cwire_wwl8   wwl8   vss 30f
cwire_rwl8   rwl8   vss 30f
cwire_rwlb8  rwlb8  vss 30f
cwire_wwl9   wwl9   vss 30f
cwire_rwl9   rwl9   vss 30f
cwire_rwlb9  rwlb9  vss 30f
cwire_wwl10  wwl10  vss 30f
cwire_rwl10  rwl10  vss 30f
cwire_rwlb10 rwlb10 vss 30f
cwire_wwl11  wwl11  vss 30f
cwire_rwl11  rwl11  vss 30f
cwire_rwlb11 rwlb11 vss 30f
cwire_wwl12  wwl12  vss 30f
cwire_rwl12  rwl12  vss 30f
cwire_rwlb12 rwlb12 vss 30f
cwire_wwl13  wwl13  vss 30f
cwire_rwl13  rwl13  vss 30f
cwire_rwlb13 rwlb13 vss 30f
cwire_wwl14  wwl14  vss 30f
cwire_rwl14  rwl14  vss 30f
cwire_rwlb14 rwlb14 vss 30f
cwire_wwl15  wwl15  vss 30f
cwire_rwl15  rwl15  vss 30f
cwire_rwlb15 rwlb15 vss 30f
cwire_bl0    bl0    vss 20f
cwire_rl0    rl0    vss 20f
cwire_bl1    bl1    vss 20f
cwire_rl1    rl1    vss 20f
cwire_bl2    bl2    vss 20f
cwire_rl2    rl2    vss 20f
cwire_bl3    bl3    vss 20f
cwire_rl3    rl3    vss 20f
cwire_bl4    bl4    vss 20f
cwire_rl4    rl4    vss 20f
cwire_bl5    bl5    vss 20f
cwire_rl5    rl5    vss 20f
cwire_bl6    bl6    vss 20f
cwire_rl6    rl6    vss 20f
cwire_bl7    bl7    vss 20f
cwire_rl7    rl7    vss 20f
cwire_bl8    bl8    vss 20f
cwire_rl8    rl8    vss 20f
cwire_bl9    bl9    vss 20f
cwire_rl9    rl9    vss 20f
cwire_bl10   bl10   vss 20f
cwire_rl10   rl10   vss 20f
cwire_bl11   bl11   vss 20f
cwire_rl11   rl11   vss 20f
cwire_bl12   bl12   vss 20f
cwire_rl12   rl12   vss 20f
cwire_bl13   bl13   vss 20f
cwire_rl13   rl13   vss 20f
cwire_bl14   bl14   vss 20f
cwire_rl14   rl14   vss 20f
cwire_bl15   bl15   vss 20f
cwire_rl15   rl15   vss 20f
cwire_q0_0   q0_0   vss 15f
cwire_q0_1   q0_1   vss 15f
cwire_q0_2   q0_2   vss 15f
cwire_q0_3   q0_3   vss 15f
cwire_q0_4   q0_4   vss 15f
cwire_q0_5   q0_5   vss 15f
cwire_q0_6   q0_6   vss 15f
cwire_q0_7   q0_7   vss 15f
cwire_q0_8   q0_8   vss 15f
cwire_q0_9   q0_9   vss 15f
cwire_q0_10  q0_10  vss 15f
cwire_q0_11  q0_11  vss 15f
cwire_q0_12  q0_12  vss 15f
cwire_q0_13  q0_13  vss 15f
cwire_q0_14  q0_14  vss 15f
cwire_q0_15  q0_15  vss 15f
cwire_q1_0   q1_0   vss 15f
cwire_q1_1   q1_1   vss 15f
cwire_q1_2   q1_2   vss 15f
cwire_q1_3   q1_3   vss 15f
cwire_q1_4   q1_4   vss 15f
cwire_q1_5   q1_5   vss 15f
cwire_q1_6   q1_6   vss 15f
cwire_q1_7   q1_7   vss 15f
cwire_q1_8   q1_8   vss 15f
cwire_q1_9   q1_9   vss 15f
cwire_q1_10  q1_10  vss 15f
cwire_q1_11  q1_11  vss 15f
cwire_q1_12  q1_12  vss 15f
cwire_q1_13  q1_13  vss 15f
cwire_q1_14  q1_14  vss 15f
cwire_q1_15  q1_15  vss 15f
cwire_q2_0   q2_0   vss 15f
cwire_q2_1   q2_1   vss 15f
cwire_q2_2   q2_2   vss 15f
cwire_q2_3   q2_3   vss 15f
cwire_q2_4   q2_4   vss 15f
cwire_q2_5   q2_5   vss 15f
cwire_q2_6   q2_6   vss 15f
cwire_q2_7   q2_7   vss 15f
cwire_q2_8   q2_8   vss 15f
cwire_q2_9   q2_9   vss 15f
cwire_q2_10  q2_10  vss 15f
cwire_q2_11  q2_11  vss 15f
cwire_q2_12  q2_12  vss 15f
cwire_q2_13  q2_13  vss 15f
cwire_q2_14  q2_14  vss 15f
cwire_q2_15  q2_15  vss 15f
cwire_q3_0   q3_0   vss 15f
cwire_q3_1   q3_1   vss 15f
cwire_q3_2   q3_2   vss 15f
cwire_q3_3   q3_3   vss 15f
cwire_q3_4   q3_4   vss 15f
cwire_q3_5   q3_5   vss 15f
cwire_q3_6   q3_6   vss 15f
cwire_q3_7   q3_7   vss 15f
cwire_q3_8   q3_8   vss 15f
cwire_q3_9   q3_9   vss 15f
cwire_q3_10  q3_10  vss 15f
cwire_q3_11  q3_11  vss 15f
cwire_q3_12  q3_12  vss 15f
cwire_q3_13  q3_13  vss 15f
cwire_q3_14  q3_14  vss 15f
cwire_q3_15  q3_15  vss 15f
cwire_q4_0   q4_0   vss 15f
cwire_q4_1   q4_1   vss 15f
cwire_q4_2   q4_2   vss 15f
cwire_q4_3   q4_3   vss 15f
cwire_q4_4   q4_4   vss 15f
cwire_q4_5   q4_5   vss 15f
cwire_q4_6   q4_6   vss 15f
cwire_q4_7   q4_7   vss 15f
cwire_q4_8   q4_8   vss 15f
cwire_q4_9   q4_9   vss 15f
cwire_q4_10  q4_10  vss 15f
cwire_q4_11  q4_11  vss 15f
cwire_q4_12  q4_12  vss 15f
cwire_q4_13  q4_13  vss 15f
cwire_q4_14  q4_14  vss 15f
cwire_q4_15  q4_15  vss 15f
cwire_q5_0   q5_0   vss 15f
cwire_q5_1   q5_1   vss 15f
cwire_q5_2   q5_2   vss 15f
cwire_q5_3   q5_3   vss 15f
cwire_q5_4   q5_4   vss 15f
cwire_q5_5   q5_5   vss 15f
cwire_q5_6   q5_6   vss 15f
cwire_q5_7   q5_7   vss 15f
cwire_q5_8   q5_8   vss 15f
cwire_q5_9   q5_9   vss 15f
cwire_q5_10  q5_10  vss 15f
cwire_q5_11  q5_11  vss 15f
cwire_q5_12  q5_12  vss 15f
cwire_q5_13  q5_13  vss 15f
cwire_q5_14  q5_14  vss 15f
cwire_q5_15  q5_15  vss 15f
cwire_q6_0   q6_0   vss 15f
cwire_q6_1   q6_1   vss 15f
cwire_q6_2   q6_2   vss 15f
cwire_q6_3   q6_3   vss 15f
cwire_q6_4   q6_4   vss 15f
cwire_q6_5   q6_5   vss 15f
cwire_q6_6   q6_6   vss 15f
cwire_q6_7   q6_7   vss 15f
cwire_q6_8   q6_8   vss 15f
cwire_q6_9   q6_9   vss 15f
cwire_q6_10  q6_10  vss 15f
cwire_q6_11  q6_11  vss 15f
cwire_q6_12  q6_12  vss 15f
cwire_q6_13  q6_13  vss 15f
cwire_q6_14  q6_14  vss 15f
cwire_q6_15  q6_15  vss 15f
cwire_q7_0   q7_0   vss 15f
cwire_q7_1   q7_1   vss 15f
cwire_q7_2   q7_2   vss 15f
cwire_q7_3   q7_3   vss 15f
cwire_q7_4   q7_4   vss 15f
cwire_q7_5   q7_5   vss 15f
cwire_q7_6   q7_6   vss 15f
cwire_q7_7   q7_7   vss 15f
cwire_q7_8   q7_8   vss 15f
cwire_q7_9   q7_9   vss 15f
cwire_q7_10  q7_10  vss 15f
cwire_q7_11  q7_11  vss 15f
cwire_q7_12  q7_12  vss 15f
cwire_q7_13  q7_13  vss 15f
cwire_q7_14  q7_14  vss 15f
cwire_q7_15  q7_15  vss 15f
cwire_q8_0   q8_0   vss 15f
cwire_q8_1   q8_1   vss 15f
cwire_q8_2   q8_2   vss 15f
cwire_q8_3   q8_3   vss 15f
cwire_q8_4   q8_4   vss 15f
cwire_q8_5   q8_5   vss 15f
cwire_q8_6   q8_6   vss 15f
cwire_q8_7   q8_7   vss 15f
cwire_q8_8   q8_8   vss 15f
cwire_q8_9   q8_9   vss 15f
cwire_q8_10  q8_10  vss 15f
cwire_q8_11  q8_11  vss 15f
cwire_q8_12  q8_12  vss 15f
cwire_q8_13  q8_13  vss 15f
cwire_q8_14  q8_14  vss 15f
cwire_q8_15  q8_15  vss 15f
cwire_q9_0   q9_0   vss 15f
cwire_q9_1   q9_1   vss 15f
cwire_q9_2   q9_2   vss 15f
cwire_q9_3   q9_3   vss 15f
cwire_q9_4   q9_4   vss 15f
cwire_q9_5   q9_5   vss 15f
cwire_q9_6   q9_6   vss 15f
cwire_q9_7   q9_7   vss 15f
cwire_q9_8   q9_8   vss 15f
cwire_q9_9   q9_9   vss 15f
cwire_q9_10  q9_10  vss 15f
cwire_q9_11  q9_11  vss 15f
cwire_q9_12  q9_12  vss 15f
cwire_q9_13  q9_13  vss 15f
cwire_q9_14  q9_14  vss 15f
cwire_q9_15  q9_15  vss 15f
cwire_q10_0  q10_0  vss 15f
cwire_q10_1  q10_1  vss 15f
cwire_q10_2  q10_2  vss 15f
cwire_q10_3  q10_3  vss 15f
cwire_q10_4  q10_4  vss 15f
cwire_q10_5  q10_5  vss 15f
cwire_q10_6  q10_6  vss 15f
cwire_q10_7  q10_7  vss 15f
cwire_q10_8  q10_8  vss 15f
cwire_q10_9  q10_9  vss 15f
cwire_q10_10 q10_10 vss 15f
cwire_q10_11 q10_11 vss 15f
cwire_q10_12 q10_12 vss 15f
cwire_q10_13 q10_13 vss 15f
cwire_q10_14 q10_14 vss 15f
cwire_q10_15 q10_15 vss 15f
cwire_q11_0  q11_0  vss 15f
cwire_q11_1  q11_1  vss 15f
cwire_q11_2  q11_2  vss 15f
cwire_q11_3  q11_3  vss 15f
cwire_q11_4  q11_4  vss 15f
cwire_q11_5  q11_5  vss 15f
cwire_q11_6  q11_6  vss 15f
cwire_q11_7  q11_7  vss 15f
cwire_q11_8  q11_8  vss 15f
cwire_q11_9  q11_9  vss 15f
cwire_q11_10 q11_10 vss 15f
cwire_q11_11 q11_11 vss 15f
cwire_q11_12 q11_12 vss 15f
cwire_q11_13 q11_13 vss 15f
cwire_q11_14 q11_14 vss 15f
cwire_q11_15 q11_15 vss 15f
cwire_q12_0  q12_0  vss 15f
cwire_q12_1  q12_1  vss 15f
cwire_q12_2  q12_2  vss 15f
cwire_q12_3  q12_3  vss 15f
cwire_q12_4  q12_4  vss 15f
cwire_q12_5  q12_5  vss 15f
cwire_q12_6  q12_6  vss 15f
cwire_q12_7  q12_7  vss 15f
cwire_q12_8  q12_8  vss 15f
cwire_q12_9  q12_9  vss 15f
cwire_q12_10 q12_10 vss 15f
cwire_q12_11 q12_11 vss 15f
cwire_q12_12 q12_12 vss 15f
cwire_q12_13 q12_13 vss 15f
cwire_q12_14 q12_14 vss 15f
cwire_q12_15 q12_15 vss 15f
cwire_q13_0  q13_0  vss 15f
cwire_q13_1  q13_1  vss 15f
cwire_q13_2  q13_2  vss 15f
cwire_q13_3  q13_3  vss 15f
cwire_q13_4  q13_4  vss 15f
cwire_q13_5  q13_5  vss 15f
cwire_q13_6  q13_6  vss 15f
cwire_q13_7  q13_7  vss 15f
cwire_q13_8  q13_8  vss 15f
cwire_q13_9  q13_9  vss 15f
cwire_q13_10 q13_10 vss 15f
cwire_q13_11 q13_11 vss 15f
cwire_q13_12 q13_12 vss 15f
cwire_q13_13 q13_13 vss 15f
cwire_q13_14 q13_14 vss 15f
cwire_q13_15 q13_15 vss 15f
cwire_q14_0  q14_0  vss 15f
cwire_q14_1  q14_1  vss 15f
cwire_q14_2  q14_2  vss 15f
cwire_q14_3  q14_3  vss 15f
cwire_q14_4  q14_4  vss 15f
cwire_q14_5  q14_5  vss 15f
cwire_q14_6  q14_6  vss 15f
cwire_q14_7  q14_7  vss 15f
cwire_q14_8  q14_8  vss 15f
cwire_q14_9  q14_9  vss 15f
cwire_q14_10 q14_10 vss 15f
cwire_q14_11 q14_11 vss 15f
cwire_q14_12 q14_12 vss 15f
cwire_q14_13 q14_13 vss 15f
cwire_q14_14 q14_14 vss 15f
cwire_q14_15 q14_15 vss 15f
cwire_blen   blen   vss 20f
cwire_rden   rden   vss 20f

.ends sessiletrimram
