Replica bench lost its wrong-state preset
=========================================

The first replica bench at tt showed done rising in the wrong-state cycle,
and the word line fell at 8.7 ns rather than at the clock backstop. The
replica cells had not started in their written state at all: the bench's
operating point failed, ngspice fell back to a transient operating point,
which ignores .ic, and both replica cells and the data word came up in
whatever state the solver reached. The detector had armed on a replica that
was in fact cleared.

The deck sets itl1=500, with which the operating point converges at all five
corners and holds the presets (the wrong-state cycle now gives at most 19 mV
on done). A DC sweep for the detector trip points failed the same way under
signoff, since a DC analysis starts without the presets and finds the 18
cells metastable, so the trip points are now read from a 40 ns ramp on a
separate detector copy at the end of the transient.
