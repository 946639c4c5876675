The whole-macro benches found no operating point at sf_cold
===========================================================

Once the guard delay came from its extracted layout, the ``macro`` and
``first_write`` benches stopped at time zero at sf_cold (-40 C, 2.7 V,
bcs passives): every stepping method failed and the transient operating
point ended on a singular matrix at an internal node of one bar of the rppd
bias string. The schematic, with the string as two devices, had run at the
same corner, and the other four corners ran with the extracted string.

At time zero the macro's supply was at 0 V, but the bench's input drivers
already ran from their own supply at full VDD, so CLK entered the unpowered
macro at 2.7 V. The same deck found its operating point when the macro's
supply started at full VDD, and when the drivers' supply ramped with the
macro's. A 1000 Tohm shunt on every node (``rshunt``) did not help, a 10 Tohm
shunt did; a held initial value on the bias node and lower pivot
tolerances did not. The extracted netlist of the guard delay alone, at zero
supply and -40 C, has an operating point.

The benches that start from a supply ramp now ramp the bench supply with
the macro's, and CLK, held high from power-up, rises with it. That is how a
chip powers up, both supplies and every input start at zero, and no shunt,
preset or solver option was added. ``macro`` and ``first_write`` then ran
at all five corners in the sign-off run, and ``short`` at the four range
crossings. Sign-off still notes that the operating points of the ``macro``
and ``first_write`` benches (and of the ``snm`` and ``replica`` benches,
which start at full supply) were found only by ngspice's transient
fallback.
