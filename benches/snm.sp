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

* Each curve is swept in 2 mV steps; the butterfly's curves are interpolated
* in rotated axes (measure/snm.py). At the five corners the rows' figures
* moved by at most 0.03 mV from steps of 1 mV, in about 60% of the CPU
* time. Steps of 5 mV moved one ss_cold sample's SNM by 6.8 mV and the
* sigma there by 1 mV, so they are not used (doc/failures/ci_cpu_time.rst).
* bitline at vss
alter rfa = 1e-3
alter rfb = 1e18
dc vfa 0 $vmax 2m
wrdata snm_bl_low_force_a.dat v(a) v(b)
alter rfa = 1e18
alter rfb = 1e-3
dc vfb 0 $vmax 2m
wrdata snm_bl_low_force_b.dat v(a) v(b)

* bitline at vdd
alter vbl dc = $vmax
alter rfa = 1e-3
alter rfb = 1e18
dc vfa 0 $vmax 2m
wrdata snm_bl_high_force_a.dat v(a) v(b)
alter rfa = 1e18
alter rfb = 1e-3
dc vfb 0 $vmax 2m
wrdata snm_bl_high_force_b.dat v(a) v(b)
.endc
.end
