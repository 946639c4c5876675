* ==============================================================================
* snm.sp    bitcell hold butterfly, bitline low and high
* ==============================================================================

* ------------------------------------------------------------------------------
* Cell in hold
* ------------------------------------------------------------------------------
vdd    vdd  0  {vdd}
vbl    bl   0  0
xcell  bl 0 0 vdd 0 q a b vdd 0 bitcell

* The kit's MOS model keeps its own 1e-15 S from drain to source. gmin is set
* no higher and no shunt is used, so that the leakage of the devices alone
* sets a cold stored level.
.option gmin=1e-15

* ------------------------------------------------------------------------------
* Forcing sources
* ------------------------------------------------------------------------------
* Each source reaches its node through a resistor that is altered between
* 1 mohm (forcing) and 1e18 ohm (released), so both curves come from this one
* instance and its mismatch draw.
vfa    fa   0  0
vfb    fb   0  0
rfa    fa   a  1e18
rfb    fb   b  1e18

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdd) v(a) v(b) v(q)

op
let vsupply = v(vdd)
set vmax = $&vsupply

* Each curve is swept in 5 mV steps; the butterfly's curves are interpolated
* in rotated axes (measure/snm.py). At tt the 52 runs gave the same figures
* within 0.07 mV as steps of 1 mV (hold SNM 0.99670 against 0.99673 V, mean
* 1.04789 against 1.04783 V, sigma 7.083 against 7.096 mV) in 43% of the CPU time.
* bitline at vss
alter rfa = 1e-3
alter rfb = 1e18
dc vfa 0 $vmax 5m
wrdata snm_bl_low_force_a.dat v(a) v(b)
alter rfa = 1e18
alter rfb = 1e-3
dc vfb 0 $vmax 5m
wrdata snm_bl_low_force_b.dat v(a) v(b)

* bitline at vdd
alter vbl dc = $vmax
alter rfa = 1e-3
alter rfb = 1e18
dc vfa 0 $vmax 5m
wrdata snm_bl_high_force_a.dat v(a) v(b)
alter rfa = 1e18
alter rfb = 1e-3
dc vfb 0 $vmax 5m
wrdata snm_bl_high_force_b.dat v(a) v(b)
.endc
.end
