CI run above its CPU-time aim, with the macro bench at its fewest cycles
========================================================================

The project aims to keep the whole ``.ci/run`` within 180 CPU-minutes, so
that a 2-core machine ends it inside CI's 120 minutes. Three attempts have
been recorded.

1. The whole-macro benches were merged (the disturb run into the macro
   bench's second read pass, the first-write case into its first write, the
   idle states and unique codes into one retention bench) and every planted
   fault was aimed at a short bench. The run fell from 310 to 210
   CPU-minutes on 8 cores (clean clone of 744c4ac).
2. A looser truncation-error tolerance on the macro deck saved about 15% of
   its time points but stopped the deck at tt and sf_cold with a time step
   too small (``doc/failures/macro_time_step_tolerance.rst``), and moved
   the tightest rows in their favour, so it was not kept.
3. The model fault was aimed at a one-corner row (``model_write_time_sf_cold``),
   so that it reruns the model bench once instead of five times, and the
   SNM curves were swept in 5 mV steps instead of 1 mV. The run was then
   measured as a 2-core machine runs it: ``.ci/run`` on a clean clone of
   edf56f8 with an empty HOME, confined to two cores with ``taskset -c
   0,1``, so that sign-off ran two jobs at a time and no run shared a core.
   It was green, and took 110 minutes and 217.6 CPU-minutes, 178.3 of them
   in the macro bench. The 5 mV steps, which had moved the SNM figures at tt
   by under 0.07 mV, moved one ss_cold sample's SNM by 6.8 mV and the sigma
   there from 11.3 to 10.3 mV, so the SNM bench now sweeps in 2 mV steps,
   which at all five corners stay within 0.03 mV of 1 mV steps in about 60%
   of their CPU time (``signoff sim`` of the SNM bench at each corner with
   both decks).

Cause. The macro bench is the floor. Its locked rows name all five corners,
and at each it must write the checkerboard and its inverse into all 16
words, read both back (function, 992 bits), and write word 15 sixteen more
times between the second pass's reads (disturb): 80 cycles, the fewest those
rows allow. In the third attempt's run each corner took 1,874 to 2,256 s on
an unshared core, 23 to 28 CPU-seconds a cycle: 10,324 to 12,353 accepted
time points a corner, at tt about 180 in a write cycle and 116 in a read, at about
0.18 CPU-seconds a point. The points follow real activity (the self-timed
write from CLK through BLEN, the replica bitline, WLEN, the word line, the
replica cells, the detector and the guard delay to the bitlines' release),
and each point evaluates every PSP device of the deck (3,762 in the macro,
2,560 of them in the array), whether or not it switches: ngspice's OSDI interface has no
device bypass. Newton iterations a point do not move with itl4, gmin, vntol
or abstol. An earlier revision of the macro deck, with about as many
devices, took 0.12 to 0.14 CPU-seconds a point on this machine (1,101 to
1,282 s a corner for 65 cycles, 9,257 points at tt), and eight copies of one
50 ns deck run together took 68 to 87 CPU-seconds each against 59 to 62 for
one alone. The CI run on all eight cores of b78cf9c, which differs from
edf56f8 only in the macro bench's read order and the SNM step, took 288.2
CPU-minutes against 217.6 on two, its macro run at tt 49.4 minutes against
37.6. The CPU time of
the same run thus varies with the host and its load by more than the margin
that the aim leaves.

Fix. None that keeps every locked row at every corner and the solver's
default accuracy was found: the five macro runs alone took 178 CPU-minutes
in the third attempt's run. ``ci_cpu_time`` stays in ``signoff/pending`` with
the figure of the last run. The shorter write path planned for the write
energy removes stages from every write, which are 48 of the 80 cycles and
cost about 1.5 times a read; its effect on the run's CPU time is to be
measured with it.
