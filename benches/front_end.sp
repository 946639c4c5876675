* ==============================================================================
* front_end.sp    control, decoder, write drivers and read latches
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Each block has its own supply, so that energy and idle current are split by
* block. The lumped array loads copy the sizes of M1, M2 and the tap enables
* in bitcell.sp and must follow them.

.param m1w=2u m1l=0.6u m2w=0.3u m2l=0.5u
.param tapnw=1u tappw=1.2u

vctl    vddc 0 {vdd}
vdec    vddr 0 {vdd}
vwd     vddw 0 {vdd}
vrl     vddl 0 {vdd}
varr    vdda 0 {vdd}
vbench  vddb 0 {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Five cycles: write word 5, read word 5, write word 10 with no wl_end, read
* word 10, idle. Inputs change at CLK falling and pass an inverter pair on the
* bench supply.

.subckt drive in out vddb
xp1 mid in  vddb vddb sg13_hv_pmos w=1u   l=0.5u
xn1 mid in  0    0    sg13_hv_nmos w=0.5u l=0.6u
xp2 out mid vddb vddb sg13_hv_pmos w=4u   l=0.5u
xn2 out mid 0    0    sg13_hv_nmos w=2u   l=0.6u
.ends drive

vclk   clk_s  0 pwl(0n 0 5n 0 5.2n {vdd} 15n {vdd} 15.2n 0 25n 0 25.2n {vdd} 35n {vdd} 35.2n 0 45n 0 45.2n {vdd} 55n {vdd} 55.2n 0 65n 0 65.2n {vdd} 75n {vdd} 75.2n 0 85n 0 85.2n {vdd} 95n {vdd} 95.2n 0)
ven     en_s   0 pwl(0n {vdd} 75n {vdd} 75.2n 0)
vwe     we_s   0 pwl(0n {vdd} 15n {vdd} 15.2n 0 35n 0 35.2n {vdd} 55n {vdd} 55.2n 0)
va0     a0_s   0 pwl(0n {vdd} 35n {vdd} 35.2n 0)
va1     a1_s   0 pwl(0n 0 35n 0 35.2n {vdd} 75n {vdd} 75.2n 0)
va2     a2_s   0 pwl(0n {vdd} 35n {vdd} 35.2n 0)
va3     a3_s   0 pwl(0n 0 35n 0 35.2n {vdd} 75n {vdd} 75.2n 0)
vd0     d0_s   0 pwl(0n 0 35n 0 35.2n {vdd} 75n {vdd} 75.2n 0)
vd1     d1_s   0 pwl(0n 0 35n 0 35.2n {vdd} 75n {vdd} 75.2n 0)
vd2     d2_s   0 pwl(0n {vdd} 35n {vdd} 35.2n 0)
vd3     d3_s   0 pwl(0n {vdd} 35n {vdd} 35.2n 0)
vd4     d4_s   0 pwl(0n {vdd} 35n {vdd} 35.2n 0)
vd5     d5_s   0 pwl(0n {vdd} 35n {vdd} 35.2n 0)
vd6     d6_s   0 pwl(0n 0 35n 0 35.2n {vdd} 75n {vdd} 75.2n 0)
vd7     d7_s   0 pwl(0n 0 35n 0 35.2n {vdd} 75n {vdd} 75.2n 0)
vd8     d8_s   0 pwl(0n 0 35n 0 35.2n {vdd} 75n {vdd} 75.2n 0)
vd9     d9_s   0 pwl(0n {vdd} 35n {vdd} 35.2n 0)
vd10    d10_s  0 pwl(0n 0 35n 0 35.2n {vdd} 75n {vdd} 75.2n 0)
vd11    d11_s  0 pwl(0n {vdd} 35n {vdd} 35.2n 0)
vd12    d12_s  0 pwl(0n {vdd} 35n {vdd} 35.2n 0)
vd13    d13_s  0 pwl(0n 0 35n 0 35.2n {vdd} 75n {vdd} 75.2n 0)
vd14    d14_s  0 pwl(0n {vdd} 35n {vdd} 35.2n 0)
vd15    d15_s  0 pwl(0n 0 35n 0 35.2n {vdd} 75n {vdd} 75.2n 0)
* wl_end stands in for the guard delay in the first write only, so the second
* write is ended by CLK falling.
vwle   wle_s  0 pwl(0n 0 11n 0 11.2n {vdd} 11.8n {vdd} 12n 0)

xiclk  clk_s clk vddb drive
xien   en_s  en  vddb drive
xiwe   we_s  we  vddb drive
xia0   a0_s a0 vddb drive
xia1   a1_s a1 vddb drive
xia2   a2_s a2 vddb drive
xia3   a3_s a3 vddb drive
xid0   d0_s d0 vddb drive
xid1   d1_s d1 vddb drive
xid2   d2_s d2 vddb drive
xid3   d3_s d3 vddb drive
xid4   d4_s d4 vddb drive
xid5   d5_s d5 vddb drive
xid6   d6_s d6 vddb drive
xid7   d7_s d7 vddb drive
xid8   d8_s d8 vddb drive
xid9   d9_s d9 vddb drive
xid10  d10_s d10 vddb drive
xid11  d11_s d11 vddb drive
xid12  d12_s d12 vddb drive
xid13  d13_s d13 vddb drive
xid14  d14_s d14 vddb drive
xid15  d15_s d15 vddb drive
xiwle  wle_s wl_end vddb drive

* ------------------------------------------------------------------------------
* Blocks under test
* ------------------------------------------------------------------------------

xctl clk en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ wl_end rwwl aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ wlen blen rden clear clearb run vddc 0 control

xdec aq0 aq1 aq2 aq3 wlen rden
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vddr 0 row_decoder

xwd0    dq0    blen bl0    vddw 0 write_driver
xwd1    dq1    blen bl1    vddw 0 write_driver
xwd2    dq2    blen bl2    vddw 0 write_driver
xwd3    dq3    blen bl3    vddw 0 write_driver
xwd4    dq4    blen bl4    vddw 0 write_driver
xwd5    dq5    blen bl5    vddw 0 write_driver
xwd6    dq6    blen bl6    vddw 0 write_driver
xwd7    dq7    blen bl7    vddw 0 write_driver
xwd8    dq8    blen bl8    vddw 0 write_driver
xwd9    dq9    blen bl9    vddw 0 write_driver
xwd10   dq10   blen bl10   vddw 0 write_driver
xwd11   dq11   blen bl11   vddw 0 write_driver
xwd12   dq12   blen bl12   vddw 0 write_driver
xwd13   dq13   blen bl13   vddw 0 write_driver
xwd14   dq14   blen bl14   vddw 0 write_driver
xwd15   dq15   blen bl15   vddw 0 write_driver
xwdr1   vddw   blen rbl1   vddw 0 write_driver
xwdr0   0      blen rbl0   vddw 0 write_driver

xrl0    rl0    rden dout0   vddl 0 read_latch
xrl1    rl1    rden dout1   vddl 0 read_latch
xrl2    rl2    rden dout2   vddl 0 read_latch
xrl3    rl3    rden dout3   vddl 0 read_latch
xrl4    rl4    rden dout4   vddl 0 read_latch
xrl5    rl5    rden dout5   vddl 0 read_latch
xrl6    rl6    rden dout6   vddl 0 read_latch
xrl7    rl7    rden dout7   vddl 0 read_latch
xrl8    rl8    rden dout8   vddl 0 read_latch
xrl9    rl9    rden dout9   vddl 0 read_latch
xrl10   rl10   rden dout10  vddl 0 read_latch
xrl11   rl11   rden dout11  vddl 0 read_latch
xrl12   rl12   rden dout12  vddl 0 read_latch
xrl13   rl13   rden dout13  vddl 0 read_latch
xrl14   rl14   rden dout14  vddl 0 read_latch
xrl15   rl15   rden dout15  vddl 0 read_latch

* ------------------------------------------------------------------------------
* Control loads
* ------------------------------------------------------------------------------
* wire estimates and the gates of the replica column, detector and guard delay

cwlen  wlen   0 25f
crden  rden   0 30f
cblen  blen   0 20f
crun   run    0 5f
cclr   clear  0 5f
cclrb  clearb 0 5f
xclrn  0    clear  0    0    sg13_hv_nmos w=1u l=0.6u
xclrp  vdda clearb vdda vdda sg13_hv_pmos w=1u l=0.5u

* replica word line, a copy of a decoder row with its select inputs tied high
xrpn1  rg   wlen rg1  0    sg13_hv_nmos w=1.5u l=0.6u
xrpn2  rg1  vdda rg2  0    sg13_hv_nmos w=1.5u l=0.6u
xrpn3  rg2  vdda 0    0    sg13_hv_nmos w=1.5u l=0.6u
xrpp1  rg   wlen vdda vdda sg13_hv_pmos w=1.5u l=0.5u
xrpp2  rg   vdda vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xrpp3  rg   vdda vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xrpdn  rwwl rg   0    0    sg13_hv_nmos w=3u l=0.6u
xrpdp  rwwl rg   vdda vdda sg13_hv_pmos w=8u l=0.5u
crwwl  rwwl 0 30f
xrwm1  0    rwwl 0    0    sg13_hv_nmos w={16*m1w} l={m1l}
xrwm2  vdda rwwl vdda vdda sg13_hv_pmos w={16*m2w} l={m2l}

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------
* Rows 5 and 10 are real cells, the other rows lumped gate and drain loads.

cwwl0   wwl0   0 30f
crwl0   rwl0   0 30f
crwlb0  rwlb0  0 30f
xwm1_0   0    wwl0   0    0    sg13_hv_nmos w={16*m1w} l={m1l}
xwm2_0   vdda wwl0   vdda vdda sg13_hv_pmos w={16*m2w} l={m2l}
xtng0   0    rwl0   0    0    sg13_hv_nmos w={16*tapnw} l=0.6u
xtpg0   vdda rwlb0  vdda vdda sg13_hv_pmos w={16*tappw} l=0.5u
cwwl1   wwl1   0 30f
crwl1   rwl1   0 30f
crwlb1  rwlb1  0 30f
xwm1_1   0    wwl1   0    0    sg13_hv_nmos w={16*m1w} l={m1l}
xwm2_1   vdda wwl1   vdda vdda sg13_hv_pmos w={16*m2w} l={m2l}
xtng1   0    rwl1   0    0    sg13_hv_nmos w={16*tapnw} l=0.6u
xtpg1   vdda rwlb1  vdda vdda sg13_hv_pmos w={16*tappw} l=0.5u
cwwl2   wwl2   0 30f
crwl2   rwl2   0 30f
crwlb2  rwlb2  0 30f
xwm1_2   0    wwl2   0    0    sg13_hv_nmos w={16*m1w} l={m1l}
xwm2_2   vdda wwl2   vdda vdda sg13_hv_pmos w={16*m2w} l={m2l}
xtng2   0    rwl2   0    0    sg13_hv_nmos w={16*tapnw} l=0.6u
xtpg2   vdda rwlb2  vdda vdda sg13_hv_pmos w={16*tappw} l=0.5u
cwwl3   wwl3   0 30f
crwl3   rwl3   0 30f
crwlb3  rwlb3  0 30f
xwm1_3   0    wwl3   0    0    sg13_hv_nmos w={16*m1w} l={m1l}
xwm2_3   vdda wwl3   vdda vdda sg13_hv_pmos w={16*m2w} l={m2l}
xtng3   0    rwl3   0    0    sg13_hv_nmos w={16*tapnw} l=0.6u
xtpg3   vdda rwlb3  vdda vdda sg13_hv_pmos w={16*tappw} l=0.5u
cwwl4   wwl4   0 30f
crwl4   rwl4   0 30f
crwlb4  rwlb4  0 30f
xwm1_4   0    wwl4   0    0    sg13_hv_nmos w={16*m1w} l={m1l}
xwm2_4   vdda wwl4   vdda vdda sg13_hv_pmos w={16*m2w} l={m2l}
xtng4   0    rwl4   0    0    sg13_hv_nmos w={16*tapnw} l=0.6u
xtpg4   vdda rwlb4  vdda vdda sg13_hv_pmos w={16*tappw} l=0.5u
cwwl5   wwl5   0 30f
crwl5   rwl5   0 30f
crwlb5  rwlb5  0 30f
cwwl6   wwl6   0 30f
crwl6   rwl6   0 30f
crwlb6  rwlb6  0 30f
xwm1_6   0    wwl6   0    0    sg13_hv_nmos w={16*m1w} l={m1l}
xwm2_6   vdda wwl6   vdda vdda sg13_hv_pmos w={16*m2w} l={m2l}
xtng6   0    rwl6   0    0    sg13_hv_nmos w={16*tapnw} l=0.6u
xtpg6   vdda rwlb6  vdda vdda sg13_hv_pmos w={16*tappw} l=0.5u
cwwl7   wwl7   0 30f
crwl7   rwl7   0 30f
crwlb7  rwlb7  0 30f
xwm1_7   0    wwl7   0    0    sg13_hv_nmos w={16*m1w} l={m1l}
xwm2_7   vdda wwl7   vdda vdda sg13_hv_pmos w={16*m2w} l={m2l}
xtng7   0    rwl7   0    0    sg13_hv_nmos w={16*tapnw} l=0.6u
xtpg7   vdda rwlb7  vdda vdda sg13_hv_pmos w={16*tappw} l=0.5u
cwwl8   wwl8   0 30f
crwl8   rwl8   0 30f
crwlb8  rwlb8  0 30f
xwm1_8   0    wwl8   0    0    sg13_hv_nmos w={16*m1w} l={m1l}
xwm2_8   vdda wwl8   vdda vdda sg13_hv_pmos w={16*m2w} l={m2l}
xtng8   0    rwl8   0    0    sg13_hv_nmos w={16*tapnw} l=0.6u
xtpg8   vdda rwlb8  vdda vdda sg13_hv_pmos w={16*tappw} l=0.5u
cwwl9   wwl9   0 30f
crwl9   rwl9   0 30f
crwlb9  rwlb9  0 30f
xwm1_9   0    wwl9   0    0    sg13_hv_nmos w={16*m1w} l={m1l}
xwm2_9   vdda wwl9   vdda vdda sg13_hv_pmos w={16*m2w} l={m2l}
xtng9   0    rwl9   0    0    sg13_hv_nmos w={16*tapnw} l=0.6u
xtpg9   vdda rwlb9  vdda vdda sg13_hv_pmos w={16*tappw} l=0.5u
cwwl10  wwl10  0 30f
crwl10  rwl10  0 30f
crwlb10 rwlb10 0 30f
cwwl11  wwl11  0 30f
crwl11  rwl11  0 30f
crwlb11 rwlb11 0 30f
xwm1_11  0    wwl11  0    0    sg13_hv_nmos w={16*m1w} l={m1l}
xwm2_11  vdda wwl11  vdda vdda sg13_hv_pmos w={16*m2w} l={m2l}
xtng11  0    rwl11  0    0    sg13_hv_nmos w={16*tapnw} l=0.6u
xtpg11  vdda rwlb11 vdda vdda sg13_hv_pmos w={16*tappw} l=0.5u
cwwl12  wwl12  0 30f
crwl12  rwl12  0 30f
crwlb12 rwlb12 0 30f
xwm1_12  0    wwl12  0    0    sg13_hv_nmos w={16*m1w} l={m1l}
xwm2_12  vdda wwl12  vdda vdda sg13_hv_pmos w={16*m2w} l={m2l}
xtng12  0    rwl12  0    0    sg13_hv_nmos w={16*tapnw} l=0.6u
xtpg12  vdda rwlb12 vdda vdda sg13_hv_pmos w={16*tappw} l=0.5u
cwwl13  wwl13  0 30f
crwl13  rwl13  0 30f
crwlb13 rwlb13 0 30f
xwm1_13  0    wwl13  0    0    sg13_hv_nmos w={16*m1w} l={m1l}
xwm2_13  vdda wwl13  vdda vdda sg13_hv_pmos w={16*m2w} l={m2l}
xtng13  0    rwl13  0    0    sg13_hv_nmos w={16*tapnw} l=0.6u
xtpg13  vdda rwlb13 vdda vdda sg13_hv_pmos w={16*tappw} l=0.5u
cwwl14  wwl14  0 30f
crwl14  rwl14  0 30f
crwlb14 rwlb14 0 30f
xwm1_14  0    wwl14  0    0    sg13_hv_nmos w={16*m1w} l={m1l}
xwm2_14  vdda wwl14  vdda vdda sg13_hv_pmos w={16*m2w} l={m2l}
xtng14  0    rwl14  0    0    sg13_hv_nmos w={16*tapnw} l=0.6u
xtpg14  vdda rwlb14 vdda vdda sg13_hv_pmos w={16*tappw} l=0.5u
cwwl15  wwl15  0 30f
crwl15  rwl15  0 30f
crwlb15 rwlb15 0 30f
xwm1_15  0    wwl15  0    0    sg13_hv_nmos w={16*m1w} l={m1l}
xwm2_15  vdda wwl15  vdda vdda sg13_hv_pmos w={16*m2w} l={m2l}
xtng15  0    rwl15  0    0    sg13_hv_nmos w={16*tapnw} l=0.6u
xtpg15  vdda rwlb15 vdda vdda sg13_hv_pmos w={16*tappw} l=0.5u

xc5_0   bl0   wwl5   rwl5   rwlb5  rl0   q5_0   a5_0   b5_0   vdda 0 bitcell
cq5_0   q5_0   0 35f
xc5_1   bl1   wwl5   rwl5   rwlb5  rl1   q5_1   a5_1   b5_1   vdda 0 bitcell
cq5_1   q5_1   0 35f
xc5_2   bl2   wwl5   rwl5   rwlb5  rl2   q5_2   a5_2   b5_2   vdda 0 bitcell
cq5_2   q5_2   0 35f
xc5_3   bl3   wwl5   rwl5   rwlb5  rl3   q5_3   a5_3   b5_3   vdda 0 bitcell
cq5_3   q5_3   0 35f
xc5_4   bl4   wwl5   rwl5   rwlb5  rl4   q5_4   a5_4   b5_4   vdda 0 bitcell
cq5_4   q5_4   0 35f
xc5_5   bl5   wwl5   rwl5   rwlb5  rl5   q5_5   a5_5   b5_5   vdda 0 bitcell
cq5_5   q5_5   0 35f
xc5_6   bl6   wwl5   rwl5   rwlb5  rl6   q5_6   a5_6   b5_6   vdda 0 bitcell
cq5_6   q5_6   0 35f
xc5_7   bl7   wwl5   rwl5   rwlb5  rl7   q5_7   a5_7   b5_7   vdda 0 bitcell
cq5_7   q5_7   0 35f
xc5_8   bl8   wwl5   rwl5   rwlb5  rl8   q5_8   a5_8   b5_8   vdda 0 bitcell
cq5_8   q5_8   0 35f
xc5_9   bl9   wwl5   rwl5   rwlb5  rl9   q5_9   a5_9   b5_9   vdda 0 bitcell
cq5_9   q5_9   0 35f
xc5_10  bl10  wwl5   rwl5   rwlb5  rl10  q5_10  a5_10  b5_10  vdda 0 bitcell
cq5_10  q5_10  0 35f
xc5_11  bl11  wwl5   rwl5   rwlb5  rl11  q5_11  a5_11  b5_11  vdda 0 bitcell
cq5_11  q5_11  0 35f
xc5_12  bl12  wwl5   rwl5   rwlb5  rl12  q5_12  a5_12  b5_12  vdda 0 bitcell
cq5_12  q5_12  0 35f
xc5_13  bl13  wwl5   rwl5   rwlb5  rl13  q5_13  a5_13  b5_13  vdda 0 bitcell
cq5_13  q5_13  0 35f
xc5_14  bl14  wwl5   rwl5   rwlb5  rl14  q5_14  a5_14  b5_14  vdda 0 bitcell
cq5_14  q5_14  0 35f
xc5_15  bl15  wwl5   rwl5   rwlb5  rl15  q5_15  a5_15  b5_15  vdda 0 bitcell
cq5_15  q5_15  0 35f
xc10_0  bl0   wwl10  rwl10  rwlb10 rl0   q10_0  a10_0  b10_0  vdda 0 bitcell
cq10_0  q10_0  0 35f
xc10_1  bl1   wwl10  rwl10  rwlb10 rl1   q10_1  a10_1  b10_1  vdda 0 bitcell
cq10_1  q10_1  0 35f
xc10_2  bl2   wwl10  rwl10  rwlb10 rl2   q10_2  a10_2  b10_2  vdda 0 bitcell
cq10_2  q10_2  0 35f
xc10_3  bl3   wwl10  rwl10  rwlb10 rl3   q10_3  a10_3  b10_3  vdda 0 bitcell
cq10_3  q10_3  0 35f
xc10_4  bl4   wwl10  rwl10  rwlb10 rl4   q10_4  a10_4  b10_4  vdda 0 bitcell
cq10_4  q10_4  0 35f
xc10_5  bl5   wwl10  rwl10  rwlb10 rl5   q10_5  a10_5  b10_5  vdda 0 bitcell
cq10_5  q10_5  0 35f
xc10_6  bl6   wwl10  rwl10  rwlb10 rl6   q10_6  a10_6  b10_6  vdda 0 bitcell
cq10_6  q10_6  0 35f
xc10_7  bl7   wwl10  rwl10  rwlb10 rl7   q10_7  a10_7  b10_7  vdda 0 bitcell
cq10_7  q10_7  0 35f
xc10_8  bl8   wwl10  rwl10  rwlb10 rl8   q10_8  a10_8  b10_8  vdda 0 bitcell
cq10_8  q10_8  0 35f
xc10_9  bl9   wwl10  rwl10  rwlb10 rl9   q10_9  a10_9  b10_9  vdda 0 bitcell
cq10_9  q10_9  0 35f
xc10_10 bl10  wwl10  rwl10  rwlb10 rl10  q10_10 a10_10 b10_10 vdda 0 bitcell
cq10_10 q10_10 0 35f
xc10_11 bl11  wwl10  rwl10  rwlb10 rl11  q10_11 a10_11 b10_11 vdda 0 bitcell
cq10_11 q10_11 0 35f
xc10_12 bl12  wwl10  rwl10  rwlb10 rl12  q10_12 a10_12 b10_12 vdda 0 bitcell
cq10_12 q10_12 0 35f
xc10_13 bl13  wwl10  rwl10  rwlb10 rl13  q10_13 a10_13 b10_13 vdda 0 bitcell
cq10_13 q10_13 0 35f
xc10_14 bl14  wwl10  rwl10  rwlb10 rl14  q10_14 a10_14 b10_14 vdda 0 bitcell
cq10_14 q10_14 0 35f
xc10_15 bl15  wwl10  rwl10  rwlb10 rl15  q10_15 a10_15 b10_15 vdda 0 bitcell
cq10_15 q10_15 0 35f

cbl0   bl0   0 20f
xbm0   bl0   0 0 0 sg13_hv_nmos w={14*m1w} l={m1l}
cbl1   bl1   0 20f
xbm1   bl1   0 0 0 sg13_hv_nmos w={14*m1w} l={m1l}
cbl2   bl2   0 20f
xbm2   bl2   0 0 0 sg13_hv_nmos w={14*m1w} l={m1l}
cbl3   bl3   0 20f
xbm3   bl3   0 0 0 sg13_hv_nmos w={14*m1w} l={m1l}
cbl4   bl4   0 20f
xbm4   bl4   0 0 0 sg13_hv_nmos w={14*m1w} l={m1l}
cbl5   bl5   0 20f
xbm5   bl5   0 0 0 sg13_hv_nmos w={14*m1w} l={m1l}
cbl6   bl6   0 20f
xbm6   bl6   0 0 0 sg13_hv_nmos w={14*m1w} l={m1l}
cbl7   bl7   0 20f
xbm7   bl7   0 0 0 sg13_hv_nmos w={14*m1w} l={m1l}
cbl8   bl8   0 20f
xbm8   bl8   0 0 0 sg13_hv_nmos w={14*m1w} l={m1l}
cbl9   bl9   0 20f
xbm9   bl9   0 0 0 sg13_hv_nmos w={14*m1w} l={m1l}
cbl10  bl10  0 20f
xbm10  bl10  0 0 0 sg13_hv_nmos w={14*m1w} l={m1l}
cbl11  bl11  0 20f
xbm11  bl11  0 0 0 sg13_hv_nmos w={14*m1w} l={m1l}
cbl12  bl12  0 20f
xbm12  bl12  0 0 0 sg13_hv_nmos w={14*m1w} l={m1l}
cbl13  bl13  0 20f
xbm13  bl13  0 0 0 sg13_hv_nmos w={14*m1w} l={m1l}
cbl14  bl14  0 20f
xbm14  bl14  0 0 0 sg13_hv_nmos w={14*m1w} l={m1l}
cbl15  bl15  0 20f
xbm15  bl15  0 0 0 sg13_hv_nmos w={14*m1w} l={m1l}
cbl16  rbl1  0 20f
xbm16  rbl1  0 0 0 sg13_hv_nmos w={16*m1w} l={m1l}
cbl17  rbl0  0 20f
xbm17  rbl0  0 0 0 sg13_hv_nmos w={16*m1w} l={m1l}

* read lines: drains of the 14 lumped rows
crl0   rl0   0 20f
xrdn0   rl0   0    0    0    sg13_hv_nmos w={14*tapnw} l=0.6u
xrdp0   rl0   vdda vdda vdda sg13_hv_pmos w={14*tappw} l=0.5u
crl1   rl1   0 20f
xrdn1   rl1   0    0    0    sg13_hv_nmos w={14*tapnw} l=0.6u
xrdp1   rl1   vdda vdda vdda sg13_hv_pmos w={14*tappw} l=0.5u
crl2   rl2   0 20f
xrdn2   rl2   0    0    0    sg13_hv_nmos w={14*tapnw} l=0.6u
xrdp2   rl2   vdda vdda vdda sg13_hv_pmos w={14*tappw} l=0.5u
crl3   rl3   0 20f
xrdn3   rl3   0    0    0    sg13_hv_nmos w={14*tapnw} l=0.6u
xrdp3   rl3   vdda vdda vdda sg13_hv_pmos w={14*tappw} l=0.5u
crl4   rl4   0 20f
xrdn4   rl4   0    0    0    sg13_hv_nmos w={14*tapnw} l=0.6u
xrdp4   rl4   vdda vdda vdda sg13_hv_pmos w={14*tappw} l=0.5u
crl5   rl5   0 20f
xrdn5   rl5   0    0    0    sg13_hv_nmos w={14*tapnw} l=0.6u
xrdp5   rl5   vdda vdda vdda sg13_hv_pmos w={14*tappw} l=0.5u
crl6   rl6   0 20f
xrdn6   rl6   0    0    0    sg13_hv_nmos w={14*tapnw} l=0.6u
xrdp6   rl6   vdda vdda vdda sg13_hv_pmos w={14*tappw} l=0.5u
crl7   rl7   0 20f
xrdn7   rl7   0    0    0    sg13_hv_nmos w={14*tapnw} l=0.6u
xrdp7   rl7   vdda vdda vdda sg13_hv_pmos w={14*tappw} l=0.5u
crl8   rl8   0 20f
xrdn8   rl8   0    0    0    sg13_hv_nmos w={14*tapnw} l=0.6u
xrdp8   rl8   vdda vdda vdda sg13_hv_pmos w={14*tappw} l=0.5u
crl9   rl9   0 20f
xrdn9   rl9   0    0    0    sg13_hv_nmos w={14*tapnw} l=0.6u
xrdp9   rl9   vdda vdda vdda sg13_hv_pmos w={14*tappw} l=0.5u
crl10  rl10  0 20f
xrdn10  rl10  0    0    0    sg13_hv_nmos w={14*tapnw} l=0.6u
xrdp10  rl10  vdda vdda vdda sg13_hv_pmos w={14*tappw} l=0.5u
crl11  rl11  0 20f
xrdn11  rl11  0    0    0    sg13_hv_nmos w={14*tapnw} l=0.6u
xrdp11  rl11  vdda vdda vdda sg13_hv_pmos w={14*tappw} l=0.5u
crl12  rl12  0 20f
xrdn12  rl12  0    0    0    sg13_hv_nmos w={14*tapnw} l=0.6u
xrdp12  rl12  vdda vdda vdda sg13_hv_pmos w={14*tappw} l=0.5u
crl13  rl13  0 20f
xrdn13  rl13  0    0    0    sg13_hv_nmos w={14*tapnw} l=0.6u
xrdp13  rl13  vdda vdda vdda sg13_hv_pmos w={14*tappw} l=0.5u
crl14  rl14  0 20f
xrdn14  rl14  0    0    0    sg13_hv_nmos w={14*tapnw} l=0.6u
xrdp14  rl14  vdda vdda vdda sg13_hv_pmos w={14*tappw} l=0.5u
crl15  rl15  0 20f
xrdn15  rl15  0    0    0    sg13_hv_nmos w={14*tapnw} l=0.6u
xrdp15  rl15  vdda vdda vdda sg13_hv_pmos w={14*tappw} l=0.5u

cdout0  dout0   0 20f
cdout1  dout1   0 20f
cdout2  dout2   0 20f
cdout3  dout3   0 20f
cdout4  dout4   0 20f
cdout5  dout5   0 20f
cdout6  dout6   0 20f
cdout7  dout7   0 20f
cdout8  dout8   0 20f
cdout9  dout9   0 20f
cdout10 dout10  0 20f
cdout11 dout11  0 20f
cdout12 dout12  0 20f
cdout13 dout13  0 20f
cdout14 dout14  0 20f
cdout15 dout15  0 20f

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* Energy is taken over the second write, where every data and address flop
* toggles.

* The default sparse solver spends minutes factoring the PSP matrices; KLU
* takes seconds.
.option klu
.tran 50p 120n
.control
set num_threads=1
save clk wlen blen rden rwwl wl_end wwl0 rwl0 rwlb0 wwl1 rwl1 rwlb1 wwl2 rwl2 rwlb2 wwl3 rwl3 rwlb3 wwl4 rwl4 rwlb4 wwl5 rwl5 rwlb5 wwl6 rwl6 rwlb6 wwl7 rwl7 rwlb7 wwl8 rwl8 rwlb8 wwl9 rwl9 rwlb9 wwl10 rwl10 rwlb10 wwl11 rwl11 rwlb11 wwl12 rwl12 rwlb12 wwl13 rwl13 rwlb13 wwl14 rwl14 rwlb14 wwl15 rwl15 rwlb15
+ bl0 dout0 bl1 dout1 bl2 dout2 bl3 dout3 bl4 dout4 bl5 dout5 bl6 dout6 bl7 dout7 bl8 dout8 bl9 dout9 bl10 dout10 bl11 dout11 bl12 dout12 bl13 dout13 bl14 dout14 bl15 dout15 rbl1 rbl0 aq0 aq1 aq2 aq3
+ xctl.ck1 xctl.ck2 xctl.wr xdec.lo1 xdec.lo2 xdec.hi1 xdec.hi2 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ vddc vctl#branch vdec#branch vwd#branch vrl#branch
run
let vs = v(vddc)[0]
let vh = vs/2
let v10 = 0.1*vs
let v90 = 0.9*vs
let vq = 0.25*vs

* write timing, first write
meas tran t_wlen trig v(clk) val=$&vh rise=1 targ v(wlen) val=$&vh rise=1
meas tran t_wwl trig v(wlen) val=$&vh rise=1 targ v(wwl5) val=$&vh rise=1
meas tran t_end trig v(wl_end) val=$&vh rise=1 targ v(wlen) val=$&vh fall=1
meas tran t_ck1 trig v(clk) val=$&vh rise=1 targ v(xctl.ck1) val=$&vh rise=1
meas tran t_ck2 trig v(clk) val=$&vh rise=1 targ v(xctl.ck2) val=$&vh rise=1
meas tran t_ck2f trig v(clk) val=$&vh fall=1 targ v(xctl.ck2) val=$&vh fall=1
let clk_to_wlen_ns = t_wlen*1e9
let wlen_to_wwl_ns = t_wwl*1e9
let wl_end_to_wlen_ns = t_end*1e9
let clk_to_ck1_ns = t_ck1*1e9
let clk_to_ck2_ns = t_ck2*1e9
let clk_fall_to_ck2_ns = t_ck2f*1e9

* backstop, second write
meas tran t_bsw trig v(clk) val=$&vh fall=3 targ v(wlen) val=$&vh fall=2
meas tran t_bs trig v(clk) val=$&vh fall=3 targ v(wwl10) val=$&vh fall=1
let backstop_wlen_ns = t_bsw*1e9
let backstop_ns = t_bs*1e9

* bitline release after the replica word line is low
meas tran t_rw1 when v(rwwl)=$&vq fall=1
meas tran t_be1 when v(blen)=$&vh fall=1
meas tran t_rw2 when v(rwwl)=$&vq fall=2
meas tran t_be2 when v(blen)=$&vh fall=2
let blen_after_rwwl_low_ns = 1e9*min(t_be1-t_rw1, t_be2-t_rw2)

* bitlines settled before WLEN starts to rise; a bit set in the first write
* rises there, the others rise in the second write
meas tran t_w10a when v(wlen)=$&v10 rise=1
meas tran t_w10b when v(wlen)=$&v10 rise=2
meas tran t_w50a when v(wlen)=$&vh rise=1
meas tran t_w50b when v(wlen)=$&vh rise=2
meas tran t_r1 when v(rbl1)=$&v90 rise=1
let bl_last_a = t_r1
meas tran t_r1 when v(rbl1)=$&v90 rise=2
let bl_last_b = t_r1
let bl_errors = 0
meas tran t_bl when v(bl0)=$&v90 rise=1
let bl_last_b = max(bl_last_b, t_bl)
meas tran t_bl when v(bl1)=$&v90 rise=1
let bl_last_b = max(bl_last_b, t_bl)
meas tran t_bl when v(bl2)=$&v90 rise=1
let bl_last_a = max(bl_last_a, t_bl)
meas tran t_bl when v(bl3)=$&v90 rise=1
let bl_last_a = max(bl_last_a, t_bl)
meas tran t_bl when v(bl4)=$&v90 rise=1
let bl_last_a = max(bl_last_a, t_bl)
meas tran t_bl when v(bl5)=$&v90 rise=1
let bl_last_a = max(bl_last_a, t_bl)
meas tran t_bl when v(bl6)=$&v90 rise=1
let bl_last_b = max(bl_last_b, t_bl)
meas tran t_bl when v(bl7)=$&v90 rise=1
let bl_last_b = max(bl_last_b, t_bl)
meas tran t_bl when v(bl8)=$&v90 rise=1
let bl_last_b = max(bl_last_b, t_bl)
meas tran t_bl when v(bl9)=$&v90 rise=1
let bl_last_a = max(bl_last_a, t_bl)
meas tran t_bl when v(bl10)=$&v90 rise=1
let bl_last_b = max(bl_last_b, t_bl)
meas tran t_bl when v(bl11)=$&v90 rise=1
let bl_last_a = max(bl_last_a, t_bl)
meas tran t_bl when v(bl12)=$&v90 rise=1
let bl_last_a = max(bl_last_a, t_bl)
meas tran t_bl when v(bl13)=$&v90 rise=1
let bl_last_b = max(bl_last_b, t_bl)
meas tran t_bl when v(bl14)=$&v90 rise=1
let bl_last_a = max(bl_last_a, t_bl)
meas tran t_bl when v(bl15)=$&v90 rise=1
let bl_last_b = max(bl_last_b, t_bl)
meas tran vb1 find v(bl0) at=t_w50a
meas tran vb2 find v(bl0) at=t_w50b
if vb1 > v10
  let bl_errors = bl_errors + 1
end
if vb2 < v90
  let bl_errors = bl_errors + 1
end
meas tran vb1 find v(bl1) at=t_w50a
meas tran vb2 find v(bl1) at=t_w50b
if vb1 > v10
  let bl_errors = bl_errors + 1
end
if vb2 < v90
  let bl_errors = bl_errors + 1
end
meas tran vb1 find v(bl2) at=t_w50a
meas tran vb2 find v(bl2) at=t_w50b
if vb1 < v90
  let bl_errors = bl_errors + 1
end
if vb2 > v10
  let bl_errors = bl_errors + 1
end
meas tran vb1 find v(bl3) at=t_w50a
meas tran vb2 find v(bl3) at=t_w50b
if vb1 < v90
  let bl_errors = bl_errors + 1
end
if vb2 > v10
  let bl_errors = bl_errors + 1
end
meas tran vb1 find v(bl4) at=t_w50a
meas tran vb2 find v(bl4) at=t_w50b
if vb1 < v90
  let bl_errors = bl_errors + 1
end
if vb2 > v10
  let bl_errors = bl_errors + 1
end
meas tran vb1 find v(bl5) at=t_w50a
meas tran vb2 find v(bl5) at=t_w50b
if vb1 < v90
  let bl_errors = bl_errors + 1
end
if vb2 > v10
  let bl_errors = bl_errors + 1
end
meas tran vb1 find v(bl6) at=t_w50a
meas tran vb2 find v(bl6) at=t_w50b
if vb1 > v10
  let bl_errors = bl_errors + 1
end
if vb2 < v90
  let bl_errors = bl_errors + 1
end
meas tran vb1 find v(bl7) at=t_w50a
meas tran vb2 find v(bl7) at=t_w50b
if vb1 > v10
  let bl_errors = bl_errors + 1
end
if vb2 < v90
  let bl_errors = bl_errors + 1
end
meas tran vb1 find v(bl8) at=t_w50a
meas tran vb2 find v(bl8) at=t_w50b
if vb1 > v10
  let bl_errors = bl_errors + 1
end
if vb2 < v90
  let bl_errors = bl_errors + 1
end
meas tran vb1 find v(bl9) at=t_w50a
meas tran vb2 find v(bl9) at=t_w50b
if vb1 < v90
  let bl_errors = bl_errors + 1
end
if vb2 > v10
  let bl_errors = bl_errors + 1
end
meas tran vb1 find v(bl10) at=t_w50a
meas tran vb2 find v(bl10) at=t_w50b
if vb1 > v10
  let bl_errors = bl_errors + 1
end
if vb2 < v90
  let bl_errors = bl_errors + 1
end
meas tran vb1 find v(bl11) at=t_w50a
meas tran vb2 find v(bl11) at=t_w50b
if vb1 < v90
  let bl_errors = bl_errors + 1
end
if vb2 > v10
  let bl_errors = bl_errors + 1
end
meas tran vb1 find v(bl12) at=t_w50a
meas tran vb2 find v(bl12) at=t_w50b
if vb1 < v90
  let bl_errors = bl_errors + 1
end
if vb2 > v10
  let bl_errors = bl_errors + 1
end
meas tran vb1 find v(bl13) at=t_w50a
meas tran vb2 find v(bl13) at=t_w50b
if vb1 > v10
  let bl_errors = bl_errors + 1
end
if vb2 < v90
  let bl_errors = bl_errors + 1
end
meas tran vb1 find v(bl14) at=t_w50a
meas tran vb2 find v(bl14) at=t_w50b
if vb1 < v90
  let bl_errors = bl_errors + 1
end
if vb2 > v10
  let bl_errors = bl_errors + 1
end
meas tran vb1 find v(bl15) at=t_w50a
meas tran vb2 find v(bl15) at=t_w50b
if vb1 > v10
  let bl_errors = bl_errors + 1
end
if vb2 < v90
  let bl_errors = bl_errors + 1
end
let bl_settled_before_wlen_ns = 1e9*min(t_w10a - bl_last_a, t_w10b - bl_last_b)

* bitlines stay at VSS before the first edge, through reads and idle
foreach n bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 rbl1
  meas tran vpk max v($n) from=0n to=5n
  if vpk > v10
    let bl_errors = bl_errors + 1
  end
  meas tran vpk max v($n) from=25n to=45n
  if vpk > v10
    let bl_errors = bl_errors + 1
  end
  meas tran vpk max v($n) from=65n to=120n
  if vpk > v10
    let bl_errors = bl_errors + 1
  end
end

* row selection: only the addressed row's lines move in each cycle
let other_rows_high = 0
let addressed_rows_missed = 0
let other_rows_peak_v = 0
let span_a = vector(5)
let span_b = vector(5)
let span_a[0] = 0n
let span_b[0] = 25n
let span_a[1] = 25n
let span_b[1] = 45n
let span_a[2] = 45n
let span_b[2] = 65n
let span_a[3] = 65n
let span_b[3] = 85n
let span_a[4] = 85n
let span_b[4] = 120n
foreach k 0 1 2 3 4
  let t_a = span_a[$k]
  let t_b = span_b[$k]
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let want_w = 0
    let want_r = 0
    if ($k = 0) & ($r = 5)
      let want_w = 1
    end
    if ($k = 1) & ($r = 5)
      let want_r = 1
    end
    if ($k = 2) & ($r = 10)
      let want_w = 1
    end
    if ($k = 3) & ($r = 10)
      let want_r = 1
    end
    meas tran pw max v(wwl$r) from=$&t_a to=$&t_b
    meas tran pr max v(rwl$r) from=$&t_a to=$&t_b
    meas tran pb min v(rwlb$r) from=$&t_a to=$&t_b
    let pbx = vs - pb
    if want_w = 1
      if pw < vh
        let addressed_rows_missed = addressed_rows_missed + 1
      end
    else
      if pw > vh
        let other_rows_high = other_rows_high + 1
      end
      let other_rows_peak_v = max(other_rows_peak_v, pw)
    end
    if want_r = 1
      if (pr < vh) | (pbx < vh)
        let addressed_rows_missed = addressed_rows_missed + 1
      end
    else
      if (pr > vh) | (pbx > vh)
        let other_rows_high = other_rows_high + 1
      end
      let other_rows_peak_v = max(other_rows_peak_v, max(pr, pbx))
    end
  end
end

* read data and access time
let dout_errors = 0
let t_dout = 0
meas tran vo1 find v(dout0) at=44.5n
meas tran vo2 find v(dout0) at=84.5n
meas tran vo3 find v(dout0) at=119n
if vo1 > vh
  let dout_errors = dout_errors + 1
end
if vo2 < vh
  let dout_errors = dout_errors + 1
end
if vo3 < vh
  let dout_errors = dout_errors + 1
end
meas tran t_do trig v(clk) val=$&vh rise=4 targ v(dout0) val=$&vh rise=1 td=65n
let t_dout = max(t_dout, t_do)
meas tran vo1 find v(dout1) at=44.5n
meas tran vo2 find v(dout1) at=84.5n
meas tran vo3 find v(dout1) at=119n
if vo1 > vh
  let dout_errors = dout_errors + 1
end
if vo2 < vh
  let dout_errors = dout_errors + 1
end
if vo3 < vh
  let dout_errors = dout_errors + 1
end
meas tran t_do trig v(clk) val=$&vh rise=4 targ v(dout1) val=$&vh rise=1 td=65n
let t_dout = max(t_dout, t_do)
meas tran vo1 find v(dout2) at=44.5n
meas tran vo2 find v(dout2) at=84.5n
meas tran vo3 find v(dout2) at=119n
if vo1 < vh
  let dout_errors = dout_errors + 1
end
if vo2 > vh
  let dout_errors = dout_errors + 1
end
if vo3 > vh
  let dout_errors = dout_errors + 1
end
meas tran t_do trig v(clk) val=$&vh rise=4 targ v(dout2) val=$&vh fall=1 td=65n
let t_dout = max(t_dout, t_do)
meas tran vo1 find v(dout3) at=44.5n
meas tran vo2 find v(dout3) at=84.5n
meas tran vo3 find v(dout3) at=119n
if vo1 < vh
  let dout_errors = dout_errors + 1
end
if vo2 > vh
  let dout_errors = dout_errors + 1
end
if vo3 > vh
  let dout_errors = dout_errors + 1
end
meas tran t_do trig v(clk) val=$&vh rise=4 targ v(dout3) val=$&vh fall=1 td=65n
let t_dout = max(t_dout, t_do)
meas tran vo1 find v(dout4) at=44.5n
meas tran vo2 find v(dout4) at=84.5n
meas tran vo3 find v(dout4) at=119n
if vo1 < vh
  let dout_errors = dout_errors + 1
end
if vo2 > vh
  let dout_errors = dout_errors + 1
end
if vo3 > vh
  let dout_errors = dout_errors + 1
end
meas tran t_do trig v(clk) val=$&vh rise=4 targ v(dout4) val=$&vh fall=1 td=65n
let t_dout = max(t_dout, t_do)
meas tran vo1 find v(dout5) at=44.5n
meas tran vo2 find v(dout5) at=84.5n
meas tran vo3 find v(dout5) at=119n
if vo1 < vh
  let dout_errors = dout_errors + 1
end
if vo2 > vh
  let dout_errors = dout_errors + 1
end
if vo3 > vh
  let dout_errors = dout_errors + 1
end
meas tran t_do trig v(clk) val=$&vh rise=4 targ v(dout5) val=$&vh fall=1 td=65n
let t_dout = max(t_dout, t_do)
meas tran vo1 find v(dout6) at=44.5n
meas tran vo2 find v(dout6) at=84.5n
meas tran vo3 find v(dout6) at=119n
if vo1 > vh
  let dout_errors = dout_errors + 1
end
if vo2 < vh
  let dout_errors = dout_errors + 1
end
if vo3 < vh
  let dout_errors = dout_errors + 1
end
meas tran t_do trig v(clk) val=$&vh rise=4 targ v(dout6) val=$&vh rise=1 td=65n
let t_dout = max(t_dout, t_do)
meas tran vo1 find v(dout7) at=44.5n
meas tran vo2 find v(dout7) at=84.5n
meas tran vo3 find v(dout7) at=119n
if vo1 > vh
  let dout_errors = dout_errors + 1
end
if vo2 < vh
  let dout_errors = dout_errors + 1
end
if vo3 < vh
  let dout_errors = dout_errors + 1
end
meas tran t_do trig v(clk) val=$&vh rise=4 targ v(dout7) val=$&vh rise=1 td=65n
let t_dout = max(t_dout, t_do)
meas tran vo1 find v(dout8) at=44.5n
meas tran vo2 find v(dout8) at=84.5n
meas tran vo3 find v(dout8) at=119n
if vo1 > vh
  let dout_errors = dout_errors + 1
end
if vo2 < vh
  let dout_errors = dout_errors + 1
end
if vo3 < vh
  let dout_errors = dout_errors + 1
end
meas tran t_do trig v(clk) val=$&vh rise=4 targ v(dout8) val=$&vh rise=1 td=65n
let t_dout = max(t_dout, t_do)
meas tran vo1 find v(dout9) at=44.5n
meas tran vo2 find v(dout9) at=84.5n
meas tran vo3 find v(dout9) at=119n
if vo1 < vh
  let dout_errors = dout_errors + 1
end
if vo2 > vh
  let dout_errors = dout_errors + 1
end
if vo3 > vh
  let dout_errors = dout_errors + 1
end
meas tran t_do trig v(clk) val=$&vh rise=4 targ v(dout9) val=$&vh fall=1 td=65n
let t_dout = max(t_dout, t_do)
meas tran vo1 find v(dout10) at=44.5n
meas tran vo2 find v(dout10) at=84.5n
meas tran vo3 find v(dout10) at=119n
if vo1 > vh
  let dout_errors = dout_errors + 1
end
if vo2 < vh
  let dout_errors = dout_errors + 1
end
if vo3 < vh
  let dout_errors = dout_errors + 1
end
meas tran t_do trig v(clk) val=$&vh rise=4 targ v(dout10) val=$&vh rise=1 td=65n
let t_dout = max(t_dout, t_do)
meas tran vo1 find v(dout11) at=44.5n
meas tran vo2 find v(dout11) at=84.5n
meas tran vo3 find v(dout11) at=119n
if vo1 < vh
  let dout_errors = dout_errors + 1
end
if vo2 > vh
  let dout_errors = dout_errors + 1
end
if vo3 > vh
  let dout_errors = dout_errors + 1
end
meas tran t_do trig v(clk) val=$&vh rise=4 targ v(dout11) val=$&vh fall=1 td=65n
let t_dout = max(t_dout, t_do)
meas tran vo1 find v(dout12) at=44.5n
meas tran vo2 find v(dout12) at=84.5n
meas tran vo3 find v(dout12) at=119n
if vo1 < vh
  let dout_errors = dout_errors + 1
end
if vo2 > vh
  let dout_errors = dout_errors + 1
end
if vo3 > vh
  let dout_errors = dout_errors + 1
end
meas tran t_do trig v(clk) val=$&vh rise=4 targ v(dout12) val=$&vh fall=1 td=65n
let t_dout = max(t_dout, t_do)
meas tran vo1 find v(dout13) at=44.5n
meas tran vo2 find v(dout13) at=84.5n
meas tran vo3 find v(dout13) at=119n
if vo1 > vh
  let dout_errors = dout_errors + 1
end
if vo2 < vh
  let dout_errors = dout_errors + 1
end
if vo3 < vh
  let dout_errors = dout_errors + 1
end
meas tran t_do trig v(clk) val=$&vh rise=4 targ v(dout13) val=$&vh rise=1 td=65n
let t_dout = max(t_dout, t_do)
meas tran vo1 find v(dout14) at=44.5n
meas tran vo2 find v(dout14) at=84.5n
meas tran vo3 find v(dout14) at=119n
if vo1 < vh
  let dout_errors = dout_errors + 1
end
if vo2 > vh
  let dout_errors = dout_errors + 1
end
if vo3 > vh
  let dout_errors = dout_errors + 1
end
meas tran t_do trig v(clk) val=$&vh rise=4 targ v(dout14) val=$&vh fall=1 td=65n
let t_dout = max(t_dout, t_do)
meas tran vo1 find v(dout15) at=44.5n
meas tran vo2 find v(dout15) at=84.5n
meas tran vo3 find v(dout15) at=119n
if vo1 > vh
  let dout_errors = dout_errors + 1
end
if vo2 < vh
  let dout_errors = dout_errors + 1
end
if vo3 < vh
  let dout_errors = dout_errors + 1
end
meas tran t_do trig v(clk) val=$&vh rise=4 targ v(dout15) val=$&vh rise=1 td=65n
let t_dout = max(t_dout, t_do)
let clk_to_dout_ns = t_dout*1e9
meas tran t_rden trig v(clk) val=$&vh rise=4 targ v(rden) val=$&vh rise=2
let clk_to_rden_ns = t_rden*1e9

* predecode and data settled before WLEN and ck1, second write
meas tran t_p1 when v(xdec.lo1)=$&v10 fall=1 td=45n
meas tran t_p2 when v(xdec.lo2)=$&v90 rise=1 td=45n
meas tran t_p3 when v(xdec.hi1)=$&v10 fall=1 td=45n
meas tran t_p4 when v(xdec.hi2)=$&v90 rise=1 td=45n
let predecode_before_wlen_ns = 1e9*(t_w10b - max(max(t_p1, t_p2), max(t_p3, t_p4)))
meas tran t_c1 when v(xctl.ck1)=$&vh rise=3
let t_dq = 0
meas tran t_q when v(dq0)=$&vh cross=1 td=45n
let t_dq = max(t_dq, t_q)
meas tran t_q when v(dq1)=$&vh cross=1 td=45n
let t_dq = max(t_dq, t_q)
meas tran t_q when v(dq2)=$&vh cross=1 td=45n
let t_dq = max(t_dq, t_q)
meas tran t_q when v(dq3)=$&vh cross=1 td=45n
let t_dq = max(t_dq, t_q)
meas tran t_q when v(dq4)=$&vh cross=1 td=45n
let t_dq = max(t_dq, t_q)
meas tran t_q when v(dq5)=$&vh cross=1 td=45n
let t_dq = max(t_dq, t_q)
meas tran t_q when v(dq6)=$&vh cross=1 td=45n
let t_dq = max(t_dq, t_q)
meas tran t_q when v(dq7)=$&vh cross=1 td=45n
let t_dq = max(t_dq, t_q)
meas tran t_q when v(dq8)=$&vh cross=1 td=45n
let t_dq = max(t_dq, t_q)
meas tran t_q when v(dq9)=$&vh cross=1 td=45n
let t_dq = max(t_dq, t_q)
meas tran t_q when v(dq10)=$&vh cross=1 td=45n
let t_dq = max(t_dq, t_q)
meas tran t_q when v(dq11)=$&vh cross=1 td=45n
let t_dq = max(t_dq, t_q)
meas tran t_q when v(dq12)=$&vh cross=1 td=45n
let t_dq = max(t_dq, t_q)
meas tran t_q when v(dq13)=$&vh cross=1 td=45n
let t_dq = max(t_dq, t_q)
meas tran t_q when v(dq14)=$&vh cross=1 td=45n
let t_dq = max(t_dq, t_q)
meas tran t_q when v(dq15)=$&vh cross=1 td=45n
let t_dq = max(t_dq, t_q)
let ck1_after_dq_ns = 1e9*(t_c1 - t_dq)

* supply energy of the second write cycle and idle current
meas tran q_ctl integ i(vctl) from=45n to=65n
meas tran q_dec integ i(vdec) from=45n to=65n
meas tran q_wd integ i(vwd) from=45n to=65n
meas tran q_rl integ i(vrl) from=45n to=65n
let energy_control_pj = -q_ctl*vs*1e12
let energy_decoder_pj = -q_dec*vs*1e12
let energy_write_drivers_pj = -q_wd*vs*1e12
let energy_read_latches_pj = -q_rl*vs*1e12
let frontend_energy_pj = energy_control_pj + energy_decoder_pj + energy_write_drivers_pj + energy_read_latches_pj
echo "clk_to_wlen_ns = $&clk_to_wlen_ns"
echo "wlen_to_wwl_ns = $&wlen_to_wwl_ns"
echo "wl_end_to_wlen_ns = $&wl_end_to_wlen_ns"
echo "backstop_wlen_ns = $&backstop_wlen_ns"
echo "backstop_ns = $&backstop_ns"
echo "blen_after_rwwl_low_ns = $&blen_after_rwwl_low_ns"
echo "bl_settled_before_wlen_ns = $&bl_settled_before_wlen_ns"
echo "predecode_before_wlen_ns = $&predecode_before_wlen_ns"
echo "ck1_after_dq_ns = $&ck1_after_dq_ns"
echo "clk_to_ck1_ns = $&clk_to_ck1_ns"
echo "clk_to_ck2_ns = $&clk_to_ck2_ns"
echo "clk_fall_to_ck2_ns = $&clk_fall_to_ck2_ns"
echo "clk_to_rden_ns = $&clk_to_rden_ns"
echo "clk_to_dout_ns = $&clk_to_dout_ns"
echo "other_rows_high = $&other_rows_high"
echo "addressed_rows_missed = $&addressed_rows_missed"
echo "other_rows_peak_v = $&other_rows_peak_v"
echo "bl_errors = $&bl_errors"
echo "dout_errors = $&dout_errors"
echo "frontend_energy_pj = $&frontend_energy_pj"
echo "energy_control_pj = $&energy_control_pj"
echo "energy_decoder_pj = $&energy_decoder_pj"
echo "energy_write_drivers_pj = $&energy_write_drivers_pj"
echo "energy_read_latches_pj = $&energy_read_latches_pj"

* idle current from a second, longer run, because stack and keeper nodes
* take some hundred ns to settle after the clock stops
tran 0.5n 1u
meas tran i_ctl avg i(vctl) from=0.9u to=1u
meas tran i_dec avg i(vdec) from=0.9u to=1u
meas tran i_wd avg i(vwd) from=0.9u to=1u
meas tran i_rl avg i(vrl) from=0.9u to=1u
let idle_control_na = -i_ctl*1e9
let idle_decoder_na = -i_dec*1e9
let idle_write_drivers_na = -i_wd*1e9
let idle_read_latches_na = -i_rl*1e9
let idle_current_na = idle_control_na + idle_decoder_na + idle_write_drivers_na + idle_read_latches_na

echo "idle_current_na = $&idle_current_na"
echo "idle_control_na = $&idle_control_na"
echo "idle_decoder_na = $&idle_decoder_na"
echo "idle_write_drivers_na = $&idle_write_drivers_na"
echo "idle_read_latches_na = $&idle_read_latches_na"
.endc
.end
