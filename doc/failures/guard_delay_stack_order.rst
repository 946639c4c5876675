Starved stack order in the guard delay
======================================

The first starved stage of guard_delay had done and wlen devices (2 um wide)
above the foot. On the guard bench at tt, done rising dropped x from 3.3 V to
1.7 V at once by charge sharing with the two stack nodes, which the foot had
held at VSS, so the delay no longer depended on the foot current. Moving the
foot next to x cured the sharing but the foot's source then fell from about
0.37 V to VSS as done rose, and its gate-source capacitance pulled vbn down by
90 mV for about 1 ns. That cut the starved current by a third and stretched
code 0 to 1.0 ns.

The foot now sits on VSS with a single small done device (0.5 um) above it,
and wlen is left out of the pull-down, since its pull-up overrides the foot
for the few gate delays that done outlasts WLEN and wl_end is gated by wlen.
The shared charge moves the start of the ramp by a fixed fraction, and vbn
sees only the foot's gate-drain overlap. Codes 0 to 7 now span 0.47 to
2.37 ns at tt.
