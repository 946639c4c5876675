Guard-delay bias slow to settle after run rises
===============================================

The first bias of guard_delay had its PMOS enable switch at the VDD end of a
single 500 um rppd string into the diode-connected NMOS. On a bias-only deck
at tt, vbn reached 98% of its final value 6 ns after run rose, and the
mirrored current was still 40% low 4 ns after run, which is about when done
arrives in a write. Moving the switch to the diode end overshot instead: the
foot current was 3.8 times its final value 1 ns after run and 19% high after
3 ns.

The cause is the string's own capacitance. A 270 kohm rppd string of minimum
width carries about 40 fF to the substrate, so its distributed RC is about
8 ns. Switched at the top, the whole string starts at VSS and must charge
through itself; switched at the bottom, it starts at VDD and dumps the excess
into vbn.

The string is now split at the enable switch two thirds of the way down. At
rest the upper part floats up to VDD and the lower part sits at VSS, which is
close to the charge the running string holds, so the foot current is within
2% of its final value about 2 ns after run rises. The upper part recharges
after run falls with a time constant of about 3 ns, so the guard bench reads
its idle current 40 ns after run falls.
