Planted fault stopped the model bench
=====================================

The first sign-off run with the planted fault ``access_device_long`` did not
count it as caught. The model bench missed the transistors' write time by 52,
44 and 71% at tt, ff_hot and sf_cold, but it stopped with an error at ss_cold
and fs_hot, so the row had no value there and sign-off took it as an error
rather than a fail.

The end-path deck stood in for the guard delay with a wl_end rising 4 ns
after CLK. M1 drawn 6.0 um long puts ten times the gate area on each word
line, whose edge grew to 2.6 ns at ss_cold and 3.6 ns at fs_hot, and the
word line had not reached 90% when wl_end took it down. The deck's
measurement of the edge failed and ngspice stopped.

wl_end now rises 7 ns after CLK, 1 ns before CLK falls in that deck, so a
slow word line rises fully first. With the fault the model bench then misses
by 78% at ss_cold and 64% at fs_hot. Without it the word line's return delay
and the pulse moved by less than 0.02 ns at tt, ss_cold and fs_hot.
