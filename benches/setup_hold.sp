* ==============================================================================
* setup_hold.sp    input latch setup and hold to CLK rising
* ==============================================================================

.include input_buffer.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}
vss    vss    0 0

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* The operating point is solved with CLK low, so the latches start
* transparent on word 10 with D = 0xAAAA. CLK rises at 10 ns (the setup
* cycle) and 30 ns (the hold cycle). The inputs change to word 5 with
* D = 0x5555 at setup_at from the start of the first rising edge, and back
* at hold_at from the start of the second. Even D bits, A0 and A2 rise
* first, odd D bits, A1 and A3 fall first. Every cycle is a read (EN high,
* WE low), so BLEN stays low and the latches reopen as soon as CLK falls.

.param setup_at = 0
.param hold_at  = 0

vin_clk  clk_in  0 pwl(0 0 10n 0 10.2n {vdd} 20n {vdd} 20.2n 0 30n 0 30.2n {vdd} 40n {vdd} 40.2n 0)
vin_en   en_in   0 {vdd}
vin_we   we_in   0 0
vin_rise rise_in 0 pwl(0 0 {10n + setup_at} 0 {10.2n + setup_at} {vdd}
+                      {30n + hold_at} {vdd} {30.2n + hold_at} 0)
vin_fall fall_in 0 pwl(0 {vdd} {10n + setup_at} {vdd} {10.2n + setup_at} 0
+                      {30n + hold_at} 0 {30.2n + hold_at} {vdd})

xin_clk  clk_in  clk  vbench vss input_buffer
xin_en   en_in   en   vbench vss input_buffer
xin_we   we_in   we   vbench vss input_buffer
xin_a0   rise_in a0   vbench vss input_buffer
xin_a1   fall_in a1   vbench vss input_buffer
xin_a2   rise_in a2   vbench vss input_buffer
xin_a3   fall_in a3   vbench vss input_buffer
xin_d0   rise_in d0   vbench vss input_buffer
xin_d1   fall_in d1   vbench vss input_buffer
xin_d2   rise_in d2   vbench vss input_buffer
xin_d3   fall_in d3   vbench vss input_buffer
xin_d4   rise_in d4   vbench vss input_buffer
xin_d5   fall_in d5   vbench vss input_buffer
xin_d6   rise_in d6   vbench vss input_buffer
xin_d7   fall_in d7   vbench vss input_buffer
xin_d8   rise_in d8   vbench vss input_buffer
xin_d9   fall_in d9   vbench vss input_buffer
xin_d10  rise_in d10  vbench vss input_buffer
xin_d11  fall_in d11  vbench vss input_buffer
xin_d12  rise_in d12  vbench vss input_buffer
xin_d13  fall_in d13  vbench vss input_buffer
xin_d14  rise_in d14  vbench vss input_buffer
xin_d15  fall_in d15  vbench vss input_buffer

* ------------------------------------------------------------------------------
* Control and the loads of its latches
* ------------------------------------------------------------------------------
* No write takes place, so wl_end, the replica word line and the replica
* bitline stay at VSS, as they do in a read of the macro.

xcontrol clk en we a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ vss vss vss aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ wlen wlenb blen rden rdenb clear run vdd vss control

xdecoder aq0 aq1 aq2 aq3 wlenb rdenb
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ vdd vss row_decoder

xwrite0  dq0  blen bl0  vdd vss write_driver
xwrite1  dq1  blen bl1  vdd vss write_driver
xwrite2  dq2  blen bl2  vdd vss write_driver
xwrite3  dq3  blen bl3  vdd vss write_driver
xwrite4  dq4  blen bl4  vdd vss write_driver
xwrite5  dq5  blen bl5  vdd vss write_driver
xwrite6  dq6  blen bl6  vdd vss write_driver
xwrite7  dq7  blen bl7  vdd vss write_driver
xwrite8  dq8  blen bl8  vdd vss write_driver
xwrite9  dq9  blen bl9  vdd vss write_driver
xwrite10 dq10 blen bl10 vdd vss write_driver
xwrite11 dq11 blen bl11 vdd vss write_driver
xwrite12 dq12 blen bl12 vdd vss write_driver
xwrite13 dq13 blen bl13 vdd vss write_driver
xwrite14 dq14 blen bl14 vdd vss write_driver
xwrite15 dq15 blen bl15 vdd vss write_driver

cbl0  bl0  vss 20f
cbl1  bl1  vss 20f
cbl2  bl2  vss 20f
cbl3  bl3  vss 20f
cbl4  bl4  vss 20f
cbl5  bl5  vss 20f
cbl6  bl6  vss 20f
cbl7  bl7  vss 20f
cbl8  bl8  vss 20f
cbl9  bl9  vss 20f
cbl10 bl10 vss 20f
cbl11 bl11 vss 20f
cbl12 bl12 vss 20f
cbl13 bl13 vss 20f
cbl14 bl14 vss 20f
cbl15 bl15 vss 20f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.tran 5p 39.5n 0 20p

.control
set num_threads=1
save vdd clk d0 d1 a0 a1 aq0 aq1 aq2 aq3
save dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15

* ------------------------------------------------------------------------------
* Offset search
* ------------------------------------------------------------------------------
* One transient per offset, from the earliest change to the latest, with the
* same offset in the setup and the hold cycle. The four kinds are indexed
* data rise, data fall, address rise, address fall, by the edge of the
* input. A kind passes when every latch of its group is within 10% of the
* rail of the value it should hold 1 ns before CLK falls. The skews are
* taken at the pins, 50% to 50%.
*
* Setup is the skew of the last pass before the first failure, and hold that
* of the first pass after the last failure. Either is withheld unless the list
* brackets it, and a pass after a setup failure or a failure after a hold pass
* is counted as out of order.

let setup_skew  = vector(4)*0
let setup_open  = vector(4)*0 + 1
let setup_first = vector(4)*0
let setup_order = vector(4)*0
let hold_skew   = vector(4)*0
let hold_open   = vector(4)*0
let hold_fails  = vector(4)*0
let hold_seen   = vector(4)*0
let hold_order  = vector(4)*0
let runs = 0

foreach offset -0.55n -0.50n -0.45n -0.40n -0.35n -0.30n -0.25n -0.20n -0.15n -0.10n -0.05n 0.00n 0.05n 0.10n 0.15n 0.20n 0.25n 0.30n 0.35n 0.40n 0.45n 0.50n 0.55n 0.60n 0.65n 0.70n 0.75n 0.80n 0.85n 0.90n
  alterparam setup_at = $offset
  alterparam hold_at  = $offset
  reset
  run
  let runs = runs + 1

  let vsup  = v(vdd)[0]
  let vhalf = 0.5*vsup
  let vlow  = 0.1*vsup
  let vhigh = 0.9*vsup

  * pin edges
  meas tran clk_setup    when v(clk)=$&vhalf rise=1 from=8n to=13n  > /dev/null
  meas tran clk_hold     when v(clk)=$&vhalf rise=1 from=28n to=33n > /dev/null
  meas tran d_rise_setup when v(d0)=$&vhalf  rise=1 from=5n to=15n  > /dev/null
  meas tran d_fall_setup when v(d1)=$&vhalf  fall=1 from=5n to=15n  > /dev/null
  meas tran a_rise_setup when v(a0)=$&vhalf  rise=1 from=5n to=15n  > /dev/null
  meas tran a_fall_setup when v(a1)=$&vhalf  fall=1 from=5n to=15n  > /dev/null
  meas tran d_rise_hold  when v(d1)=$&vhalf  rise=1 from=25n to=35n > /dev/null
  meas tran d_fall_hold  when v(d0)=$&vhalf  fall=1 from=25n to=35n > /dev/null
  meas tran a_rise_hold  when v(a1)=$&vhalf  rise=1 from=25n to=35n > /dev/null
  meas tran a_fall_hold  when v(a0)=$&vhalf  fall=1 from=25n to=35n > /dev/null

  let skew_setup = vector(4)
  let skew_hold  = vector(4)
  let skew_setup[0] = (clk_setup - d_rise_setup)*1e9
  let skew_setup[1] = (clk_setup - d_fall_setup)*1e9
  let skew_setup[2] = (clk_setup - a_rise_setup)*1e9
  let skew_setup[3] = (clk_setup - a_fall_setup)*1e9
  let skew_hold[0]  = (d_rise_hold - clk_hold)*1e9
  let skew_hold[1]  = (d_fall_hold - clk_hold)*1e9
  let skew_hold[2]  = (a_rise_hold - clk_hold)*1e9
  let skew_hold[3]  = (a_fall_hold - clk_hold)*1e9

  * latched values, 1 ns before CLK falls
  let pass_setup = vector(4)*0 + 1
  let pass_hold  = vector(4)*0 + 1
  foreach k 0 2 4 6 8 10 12 14
    meas tran dq{$k}_setup find v(dq{$k}) at=19n > /dev/null
    meas tran dq{$k}_hold  find v(dq{$k}) at=39n > /dev/null
    let pass_setup[0] = pass_setup[0]*(dq{$k}_setup gt vhigh)
    let pass_hold[1]  = pass_hold[1]*(dq{$k}_hold gt vhigh)
  end
  foreach k 1 3 5 7 9 11 13 15
    meas tran dq{$k}_setup find v(dq{$k}) at=19n > /dev/null
    meas tran dq{$k}_hold  find v(dq{$k}) at=39n > /dev/null
    let pass_setup[1] = pass_setup[1]*(dq{$k}_setup lt vlow)
    let pass_hold[0]  = pass_hold[0]*(dq{$k}_hold lt vlow)
  end
  foreach k 0 2
    meas tran aq{$k}_setup find v(aq{$k}) at=19n > /dev/null
    meas tran aq{$k}_hold  find v(aq{$k}) at=39n > /dev/null
    let pass_setup[2] = pass_setup[2]*(aq{$k}_setup gt vhigh)
    let pass_hold[3]  = pass_hold[3]*(aq{$k}_hold gt vhigh)
  end
  foreach k 1 3
    meas tran aq{$k}_setup find v(aq{$k}) at=19n > /dev/null
    meas tran aq{$k}_hold  find v(aq{$k}) at=39n > /dev/null
    let pass_setup[3] = pass_setup[3]*(aq{$k}_setup lt vlow)
    let pass_hold[2]  = pass_hold[2]*(aq{$k}_hold lt vlow)
  end
  echo "offset $offset, setup skews $&skew_setup pass $&pass_setup, hold skews $&skew_hold pass $&pass_hold"

  * running figures
  if runs eq 1
    let setup_first = pass_setup
  end
  let setup_order = setup_order + (1 - setup_open)*pass_setup
  let setup_open  = setup_open*pass_setup
  let setup_skew  = setup_open*skew_setup + (1 - setup_open)*setup_skew
  let hold_order  = hold_order + hold_seen*(1 - pass_hold)
  let hold_seen   = hold_seen + pass_hold - hold_seen*pass_hold
  let hold_fails  = hold_fails + (1 - pass_hold)
  let hold_skew   = pass_hold*(hold_open*hold_skew + (1 - hold_open)*skew_hold)
  let hold_open   = pass_hold
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* A setup or hold figure in ns; a negative setup lets the input change after
* CLK rises, a negative hold before it.

let setup_found = setup_first*(1 - setup_open)
let hold_found  = hold_open*(hold_fails gt 0)
let k = 0
foreach kind data_rise data_fall address_rise address_fall
  let found = setup_found[k]
  let skew  = setup_skew[k]
  if found gt 0
    echo "{$kind}_setup_ns = $&skew"
  else
    echo "{$kind}_setup_ns withheld: the offsets do not bracket the setup time"
  end
  let found = hold_found[k]
  let skew  = hold_skew[k]
  if found gt 0
    echo "{$kind}_hold_ns = $&skew"
  else
    echo "{$kind}_hold_ns withheld: the offsets do not bracket the hold time"
  end
  let k = k + 1
end

let out_of_order = mean(setup_order + hold_order)*length(setup_order)
echo "out_of_order_results = $&out_of_order"

let data_setup    = max(setup_skew[0], setup_skew[1])
let address_setup = max(setup_skew[2], setup_skew[3])
let data_hold     = max(hold_skew[0], hold_skew[1])
let address_hold  = max(hold_skew[2], hold_skew[3])
let setup_worst   = vecmax(setup_skew)
let hold_worst    = vecmax(hold_skew)
let data_setup_found    = setup_found[0]*setup_found[1]
let address_setup_found = setup_found[2]*setup_found[3]
let data_hold_found     = hold_found[0]*hold_found[1]
let address_hold_found  = hold_found[2]*hold_found[3]

if data_setup_found gt 0
  echo "data_setup_ns = $&data_setup"
end
if address_setup_found gt 0
  echo "address_setup_ns = $&address_setup"
end
if data_hold_found gt 0
  echo "data_hold_ns = $&data_hold"
end
if address_hold_found gt 0
  echo "address_hold_ns = $&address_hold"
end
if data_setup_found*address_setup_found gt 0
  echo "setup_ns = $&setup_worst"
end
if data_hold_found*address_hold_found gt 0
  echo "hold_ns = $&hold_worst"
end
.endc

.end
