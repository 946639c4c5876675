Macro bench stopped by a time step too small at a looser tolerance
====================================================================

To bring the whole CI run within a 2-core machine's time, the macro bench was
given a truncation-error tolerance of 10 (7 by default), which took 15% fewer
time points at fs_hot and moved its figures by 0.08 ns or less. The first
clean-clone CI run with it stopped at tt: 186 ns into the run, just after CLK
fell in the eighth write, ngspice reported a time step too small (2.5e-21 s)
at the internal node of the bench's clock buffer, and the bench gave no
figures. The same deck with the default tolerance, and ss_cold, sf_cold,
ff_hot and fs_hot with the looser one, had run to the end.

The stop did not move with more Newton iterations a time point (itl4 = 50).
With the time step capped at 1 ns instead of 2 ns the run passed that point
at tt, but then stopped at sf_cold 3.4 ns into the supply ramp, again at the
clock buffer's internal node. Each change of tolerance or step cap moves the
solver's step sequence and with it the points where the clock buffer's PSP
devices fail to converge, so a looser setting cannot be shown safe short of
running every corner, and the next change to the deck can break it again.

The macro deck keeps the default tolerance and the 2 ns cap, with which it
has run at every corner. The time that the looser tolerance would have saved
is left in the CI run, whose CPU time is recorded in the README.
