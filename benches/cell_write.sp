* ==============================================================================
* cell_write.sp    bitcell write, read and hold leakage bench
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd    vdd    0  {vdd}
vbench vbench 0  {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Each input is inverted twice on the bench supply, so the PWL levels are true.
* write 1 over 0 at 2 ns, read at 9 ns, write 1 over 1 at 13 ns,
* write 0 over 1 at 21 ns, read at 27 ns, write 0 over 0 at 31 ns
vblin  blin   0  pwl(0 0 1n 0 1.2n {vdd} 7.8n {vdd} 8n 0 12n 0 12.2n {vdd} 18.8n {vdd} 19n 0)
vwwlin wwlin  0  pwl(0 0 2n 0 2.2n {vdd} 7n {vdd} 7.2n 0 13n 0 13.2n {vdd} 18n {vdd} 18.2n 0
+                    21n 0 21.2n {vdd} 26n {vdd} 26.2n 0 31n 0 31.2n {vdd} 36n {vdd} 36.2n 0)
vrdin  rdin   0  pwl(0 0 9n 0 9.2n {vdd} 11.5n {vdd} 11.7n 0 27n 0 27.2n {vdd} 29.5n {vdd} 29.7n 0)
vrdbin rdbin  0  pwl(0 {vdd} 9n {vdd} 9.2n 0 11.5n 0 11.7n {vdd} 27n {vdd} 27.2n 0 29.5n 0 29.7n {vdd})

* ------------------------------------------------------------------------------
* Bench drivers
* ------------------------------------------------------------------------------
xbl1n  bl1   blin   0      0      sg13_hv_nmos w=0.6u l=0.6u
xbl1p  bl1   blin   vbench vbench sg13_hv_pmos w=1.2u l=0.5u
xbl2n  bl    bl1    0      0      sg13_hv_nmos w=2.0u l=0.6u
xbl2p  bl    bl1    vbench vbench sg13_hv_pmos w=4.0u l=0.5u

* Word-line driver sized for a 0.3 to 0.5 ns edge into the row load.
xww1n  wwl1  wwlin  0      0      sg13_hv_nmos w=1.0u l=0.6u
xww1p  wwl1  wwlin  vbench vbench sg13_hv_pmos w=2.0u l=0.5u
xww2n  wwl   wwl1   0      0      sg13_hv_nmos w=4.0u l=0.6u
xww2p  wwl   wwl1   vbench vbench sg13_hv_pmos w=8.0u l=0.5u

xrd1n  rwl1  rdin   0      0      sg13_hv_nmos w=0.6u l=0.6u
xrd1p  rwl1  rdin   vbench vbench sg13_hv_pmos w=1.2u l=0.5u
xrd2n  rwl   rwl1   0      0      sg13_hv_nmos w=1.5u l=0.6u
xrd2p  rwl   rwl1   vbench vbench sg13_hv_pmos w=3.0u l=0.5u
xrb1n  rwlb1 rdbin  0      0      sg13_hv_nmos w=0.6u l=0.6u
xrb1p  rwlb1 rdbin  vbench vbench sg13_hv_pmos w=1.2u l=0.5u
xrb2n  rwlb  rwlb1  0      0      sg13_hv_nmos w=1.5u l=0.6u
xrb2p  rwlb  rwlb1  vbench vbench sg13_hv_pmos w=3.0u l=0.5u

* ------------------------------------------------------------------------------
* Cell under test and its loads
* ------------------------------------------------------------------------------
xcell  bl wwl rwl rwlb rl q a b vdd 0 bitcell
cq     q    0  35f
cbl    bl   0  20f
cwwl   wwl  0  30f
crwl   rwl  0  30f
crwlb  rwlb 0  30f
crl    rl   0  20f

* The other fifteen cells of the column share bl and rl, and hold alternate
* data. The other fifteen cells of the row load wwl, with their bitlines at VSS.
xcol1   bl 0 0 vdd rl qc1 ac1 bc1 vdd 0 bitcell
xcol2   bl 0 0 vdd rl qc2 ac2 bc2 vdd 0 bitcell
xcol3   bl 0 0 vdd rl qc3 ac3 bc3 vdd 0 bitcell
xcol4   bl 0 0 vdd rl qc4 ac4 bc4 vdd 0 bitcell
xcol5   bl 0 0 vdd rl qc5 ac5 bc5 vdd 0 bitcell
xcol6   bl 0 0 vdd rl qc6 ac6 bc6 vdd 0 bitcell
xcol7   bl 0 0 vdd rl qc7 ac7 bc7 vdd 0 bitcell
xcol8   bl 0 0 vdd rl qc8 ac8 bc8 vdd 0 bitcell
xcol9   bl 0 0 vdd rl qc9 ac9 bc9 vdd 0 bitcell
xcol10  bl 0 0 vdd rl qc10 ac10 bc10 vdd 0 bitcell
xcol11  bl 0 0 vdd rl qc11 ac11 bc11 vdd 0 bitcell
xcol12  bl 0 0 vdd rl qc12 ac12 bc12 vdd 0 bitcell
xcol13  bl 0 0 vdd rl qc13 ac13 bc13 vdd 0 bitcell
xcol14  bl 0 0 vdd rl qc14 ac14 bc14 vdd 0 bitcell
xcol15  bl 0 0 vdd rl qc15 ac15 bc15 vdd 0 bitcell

xrow1   0 wwl 0 vdd 0 qr1 ar1 br1 vdd 0 bitcell
xrow2   0 wwl 0 vdd 0 qr2 ar2 br2 vdd 0 bitcell
xrow3   0 wwl 0 vdd 0 qr3 ar3 br3 vdd 0 bitcell
xrow4   0 wwl 0 vdd 0 qr4 ar4 br4 vdd 0 bitcell
xrow5   0 wwl 0 vdd 0 qr5 ar5 br5 vdd 0 bitcell
xrow6   0 wwl 0 vdd 0 qr6 ar6 br6 vdd 0 bitcell
xrow7   0 wwl 0 vdd 0 qr7 ar7 br7 vdd 0 bitcell
xrow8   0 wwl 0 vdd 0 qr8 ar8 br8 vdd 0 bitcell
xrow9   0 wwl 0 vdd 0 qr9 ar9 br9 vdd 0 bitcell
xrow10  0 wwl 0 vdd 0 qr10 ar10 br10 vdd 0 bitcell
xrow11  0 wwl 0 vdd 0 qr11 ar11 br11 vdd 0 bitcell
xrow12  0 wwl 0 vdd 0 qr12 ar12 br12 vdd 0 bitcell
xrow13  0 wwl 0 vdd 0 qr13 ar13 br13 vdd 0 bitcell
xrow14  0 wwl 0 vdd 0 qr14 ar14 br14 vdd 0 bitcell
xrow15  0 wwl 0 vdd 0 qr15 ar15 br15 vdd 0 bitcell

.ic v(ac1)=0   v(bc1)={vdd} v(qc1)=0
.ic v(ac2)={vdd} v(bc2)=0   v(qc2)={vdd}
.ic v(ac3)=0   v(bc3)={vdd} v(qc3)=0
.ic v(ac4)={vdd} v(bc4)=0   v(qc4)={vdd}
.ic v(ac5)=0   v(bc5)={vdd} v(qc5)=0
.ic v(ac6)={vdd} v(bc6)=0   v(qc6)={vdd}
.ic v(ac7)=0   v(bc7)={vdd} v(qc7)=0
.ic v(ac8)={vdd} v(bc8)=0   v(qc8)={vdd}
.ic v(ac9)=0   v(bc9)={vdd} v(qc9)=0
.ic v(ac10)={vdd} v(bc10)=0   v(qc10)={vdd}
.ic v(ac11)=0   v(bc11)={vdd} v(qc11)=0
.ic v(ac12)={vdd} v(bc12)=0   v(qc12)={vdd}
.ic v(ac13)=0   v(bc13)={vdd} v(qc13)=0
.ic v(ac14)={vdd} v(bc14)=0   v(qc14)={vdd}
.ic v(ac15)=0   v(bc15)={vdd} v(qc15)=0
.ic v(ar1)=0   v(br1)={vdd} v(qr1)=0
.ic v(ar2)=0   v(br2)={vdd} v(qr2)=0
.ic v(ar3)=0   v(br3)={vdd} v(qr3)=0
.ic v(ar4)=0   v(br4)={vdd} v(qr4)=0
.ic v(ar5)=0   v(br5)={vdd} v(qr5)=0
.ic v(ar6)=0   v(br6)={vdd} v(qr6)=0
.ic v(ar7)=0   v(br7)={vdd} v(qr7)=0
.ic v(ar8)=0   v(br8)={vdd} v(qr8)=0
.ic v(ar9)=0   v(br9)={vdd} v(qr9)=0
.ic v(ar10)=0   v(br10)={vdd} v(qr10)=0
.ic v(ar11)=0   v(br11)={vdd} v(qr11)=0
.ic v(ar12)=0   v(br12)={vdd} v(qr12)=0
.ic v(ar13)=0   v(br13)={vdd} v(qr13)=0
.ic v(ar14)=0   v(br14)={vdd} v(qr14)=0
.ic v(ar15)=0   v(br15)={vdd} v(qr15)=0

* The hold-leakage operating point starts from the same states. Without them it
* needs gmin stepping at fs_cold, and the stepping loses the stored values of
* the leakage cells.
.nodeset v(ac1)=0   v(bc1)={vdd} v(qc1)=0
.nodeset v(ac2)={vdd} v(bc2)=0   v(qc2)={vdd}
.nodeset v(ac3)=0   v(bc3)={vdd} v(qc3)=0
.nodeset v(ac4)={vdd} v(bc4)=0   v(qc4)={vdd}
.nodeset v(ac5)=0   v(bc5)={vdd} v(qc5)=0
.nodeset v(ac6)={vdd} v(bc6)=0   v(qc6)={vdd}
.nodeset v(ac7)=0   v(bc7)={vdd} v(qc7)=0
.nodeset v(ac8)={vdd} v(bc8)=0   v(qc8)={vdd}
.nodeset v(ac9)=0   v(bc9)={vdd} v(qc9)=0
.nodeset v(ac10)={vdd} v(bc10)=0   v(qc10)={vdd}
.nodeset v(ac11)=0   v(bc11)={vdd} v(qc11)=0
.nodeset v(ac12)={vdd} v(bc12)=0   v(qc12)={vdd}
.nodeset v(ac13)=0   v(bc13)={vdd} v(qc13)=0
.nodeset v(ac14)={vdd} v(bc14)=0   v(qc14)={vdd}
.nodeset v(ac15)=0   v(bc15)={vdd} v(qc15)=0
.nodeset v(ar1)=0   v(br1)={vdd} v(qr1)=0
.nodeset v(ar2)=0   v(br2)={vdd} v(qr2)=0
.nodeset v(ar3)=0   v(br3)={vdd} v(qr3)=0
.nodeset v(ar4)=0   v(br4)={vdd} v(qr4)=0
.nodeset v(ar5)=0   v(br5)={vdd} v(qr5)=0
.nodeset v(ar6)=0   v(br6)={vdd} v(qr6)=0
.nodeset v(ar7)=0   v(br7)={vdd} v(qr7)=0
.nodeset v(ar8)=0   v(br8)={vdd} v(qr8)=0
.nodeset v(ar9)=0   v(br9)={vdd} v(qr9)=0
.nodeset v(ar10)=0   v(br10)={vdd} v(qr10)=0
.nodeset v(ar11)=0   v(br11)={vdd} v(qr11)=0
.nodeset v(ar12)=0   v(br12)={vdd} v(qr12)=0
.nodeset v(ar13)=0   v(br13)={vdd} v(qr13)=0
.nodeset v(ar14)=0   v(br14)={vdd} v(qr14)=0
.nodeset v(ar15)=0   v(br15)={vdd} v(qr15)=0

* Bus keeper on rl, sized as in the read latch
xkfn   rlk rl  0   0   sg13_hv_nmos w=0.3u l=0.6u
xkfp   rlk rl  vdd vdd sg13_hv_pmos w=0.3u l=0.5u
xkbn   rl  rlk 0   0   sg13_hv_nmos w=0.3u l=2.0u
xkbp   rl  rlk vdd vdd sg13_hv_pmos w=0.3u l=2.0u

.ic v(a)=0 v(b)={vdd} v(q)=0 v(rl)=0 v(rlk)={vdd}
.nodeset v(a)=0 v(b)={vdd} v(q)=0 v(rl)=0 v(rlk)={vdd}

* ------------------------------------------------------------------------------
* INV1 transfer curve
* ------------------------------------------------------------------------------
* Word line high keeps M2 off, and bl follows a so that M1 carries no current.
vtrip  atrip 0 0
xtrip  atrip vdd 0 vdd 0 qtrip atrip btrip vdd 0 bitcell

* ------------------------------------------------------------------------------
* Hold leakage, bitline at VSS
* ------------------------------------------------------------------------------
* One cell per stored value and read-line level, each on its own supply, so the
* tap's leakage into a keeper-held read line is counted too. No node of these
* cells is held by a source: the nodesets only choose the stored value, and
* hold_state_ok confirms that the operating point kept it. The operating point
* is used because node a settles through picoamperes: a transient of tens of
* nanoseconds would read its charging current.
vl0l   vl0l  0 {vdd}
vl0h   vl0h  0 {vdd}
vl1l   vl1l  0 {vdd}
vl1h   vl1h  0 {vdd}
vr0h   rl0h  0 {vdd}
vr1h   rl1h  0 {vdd}
xl0l   0 0 0 vdd 0    ql0l al0l bl0l vl0l 0 bitcell
xl0h   0 0 0 vdd rl0h ql0h al0h bl0h vl0h 0 bitcell
xl1l   0 0 0 vdd 0    ql1l al1l bl1l vl1l 0 bitcell
xl1h   0 0 0 vdd rl1h ql1h al1h bl1h vl1h 0 bitcell

.nodeset v(al0l)=0     v(bl0l)={vdd} v(ql0l)=0
.nodeset v(al0h)=0     v(bl0h)={vdd} v(ql0h)=0
.nodeset v(al1l)={vdd} v(bl1l)=0     v(ql1l)={vdd}
.nodeset v(al1h)={vdd} v(bl1h)=0     v(ql1h)={vdd}

.control
set num_threads=1
save v(vdd) v(wwl) v(rwl) v(bl) v(q) v(a) v(b) v(rl) v(atrip) v(btrip)
+ v(al0l) v(bl0l) v(ql0l) v(al0h) v(bl0h) v(ql0h) v(al1l) v(bl1l) v(ql1l) v(al1h) v(bl1h) v(ql1h)
+ i(vl0l) i(vl0h) i(vl1l) i(vl1h) i(vr0h) i(vr1h)

* hold current
* gmin is lowered for the rest of the run: at -40 C a cell draws femtoamperes,
* less than the default 1e-12 S would carry at any node it reached. The trip,
* write and read figures came out the same in every digit with the default
* at ss_cold and fs_hot.
option gmin=1e-18
op
let vsupply = v(vdd)
set vmax = $&vsupply
let rail0 = vsupply*0.1
let rail1 = vsupply*0.9
let hold0_ok = (v(al0l) lt rail0) and (v(bl0l) gt rail1) and (v(ql0l) lt rail0)
+            and (v(al0h) lt rail0) and (v(bl0h) gt rail1) and (v(ql0h) lt rail0)
let hold1_ok = (v(al1l) gt rail1) and (v(bl1l) lt rail0) and (v(ql1l) gt rail1)
+            and (v(al1h) gt rail1) and (v(bl1h) lt rail0) and (v(ql1h) gt rail1)
let hold_state_ok = hold0_ok and hold1_ok
let leak0_na = max(-i(vl0l), -i(vl0h) - i(vr0h))*1e9
let leak1_na = max(-i(vl1l), -i(vl1h) - i(vr1h))*1e9
let cell_leak_na = max(leak0_na, leak1_na)
echo "hold_state_ok = $&hold_state_ok"
echo "cell_leak0_na = $&leak0_na"
echo "cell_leak1_na = $&leak1_na"
echo "cell_leak_na = $&cell_leak_na"

* inv1 trip point
dc vtrip 0 $vmax 1m
meas dc inv1_trip_v when v(btrip)=v(atrip)
set trip = $&inv1_trip_v

* writes and reads
tran 5p 38n
let vhalf = $vmax/2
let vlow  = $vmax*0.1
let vhigh = $vmax*0.9

meas tran t_w1   when v(wwl)=$&vhalf rise=1
meas tran t_q1   when v(q)=$&vhigh rise=1 td=2n
meas tran t_b1   when v(b)=$&vlow fall=1 td=2n
meas tran t_w1lo when v(wwl)=$&vlow rise=1
meas tran t_w1hi when v(wwl)=$&vhigh rise=1
let write1_ns = (max(t_q1, t_b1) - t_w1)*1e9
let wwl_edge_ns = (t_w1hi - t_w1lo)*1e9
let t_a = t_w1 + 1n
meas tran a_high_1ns_v find v(a) at=$&t_a

* The falling word line couples node a down through M1 before M2 restores it.
meas tran a_release_min_v min v(a) from=6.5n to=9n
let release_margin_v = a_release_min_v - $trip

meas tran t_w3   when v(wwl)=$&vhalf rise=3
meas tran t_q0   when v(q)=$&vlow fall=1 td=20n
meas tran t_b0   when v(b)=$&vhigh rise=1 td=20n
let write0_ns = (max(t_q0, t_b0) - t_w3)*1e9

meas tran q11_min min v(q) from=12n to=20n
meas tran b11_max max v(b) from=12n to=20n
meas tran q00_max max v(q) from=30n to=38n
meas tran b00_min min v(b) from=30n to=38n
let write_same_ok = (q11_min gt vhigh) and (b11_max lt vlow) and (q00_max lt vlow) and (b00_min gt vhigh)

meas tran t_r1   when v(rwl)=$&vhalf rise=1
meas tran t_rl1  when v(rl)=$&vhalf rise=1
meas tran t_r2   when v(rwl)=$&vhalf rise=2
meas tran t_rl0  when v(rl)=$&vhalf fall=1
let read1_ns = (t_rl1 - t_r1)*1e9
let read0_ns = (t_rl0 - t_r2)*1e9
let read_ns = max(read1_ns, read0_ns)

echo "write1_ns = $&write1_ns"
echo "write0_ns = $&write0_ns"
echo "wwl_edge_ns = $&wwl_edge_ns"
echo "write_same_ok = $&write_same_ok"
echo "release_margin_v = $&release_margin_v"
echo "read1_ns = $&read1_ns"
echo "read0_ns = $&read0_ns"
echo "read_ns = $&read_ns"
.endc
.end
