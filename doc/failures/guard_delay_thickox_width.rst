The drawn guard delay failed the kit's ThickGateOx width rule
==============================================================

After its foot, done stack and pull-up were resized, the guard delay's GDS
failed TGO.f (ThickGateOx at least 0.86 um wide) in the kit's KLayout deck,
while Magic's own check reported no error. The kit's GDS rules grow
ThickGateOx around each sg13_hv device and round it to the 5 nm grid, so
the merged edge of the NMOS row came out in steps of 5 nm between 0.05 and
0.065 um above the gate line; one step,
0.55 um wide and 5 nm high, is a ThickGateOx piece narrower than 0.86 um.

The script now draws one ThickGateOx rectangle, by Magic's mask hint, over
the NMOS row and its VSS tap strip, 0.02 um above the highest rounded edge,
so the row's ThickGateOx is one rectangle. The extracted netlist is
unchanged, and ``signoff/guard_delay.toml`` passes DRC.
