=====================
Write-time model
=====================

The Python package ``model/`` predicts the write of a word from the devices
and loads that set it, with parameters fitted to block simulations at the
corner being run. The sign-off bench ``model`` compares it with a transistor
write at the same corner and gives the write margin in sigmas, its lower
confidence bound and the write-fail probability per bit from a fixed-seed
mismatch run. Records over supply and temperature, which CI cannot
afford, are made by ``make model-records``.

1 Equations
===========

A write has two parts, both timed from the word line rising through half
supply.

**The cell settles.** Nodes A, B and Q of the cell obey Kirchhoff's current
law with the word line as a ramp of the measured 10 to 90% edge:

.. code-block:: text

   C_A(A) dA/dt = I_M1 + I_M2
   C_B(B) dB/dt = I_P1 - I_N1
   C_Q(Q) dQ/dt = I_P2 - I_N2 - I_M2

Every device current follows the alpha-power law of Sakurai and Newton, with
the body effect on M1, whose source is node A while it passes a high:

.. code-block:: text

   I_sat  = k Vov^alpha (1 + lambda Vds)      V_dsat = p Vov^(alpha/2)
   I      = I_sat (2 - Vds/V_dsat) Vds/V_dsat below V_dsat
   Vth    = Vt0 + gamma (sqrt(0.9 + Vsb) - sqrt(0.9))

Each node capacitance is linear between its values at the two rails. A write
of 1 is M1 passing a high into node A up to INV1's trip, INV1 pulling B down
against its PMOS, and INV2 driving Q into its load. A write of 0 is M1
discharging node A, INV1's weak PMOS raising B, and INV2 pulling Q down. The
cell has settled when Q and B are within 10% of their new rails. The slower
of the two writes is the farthest cell.

**The word line falls.** The pulse is the replica cells' flip (R1 writes 1,
R0 writes 0, each integrated as above with its own B and Q loads, which carry
the detector's gates and the drawn wiring), the replica word line's lag
behind the data word line, the completion detector, the guard delay at code 0
and the return through the control and the decoder. Away from the supply at
which a block was simulated, a logic delay scales as C VDD / I_on(VDD) with
I_on from INV2's fitted devices, and the starved stage of the guard delay as
(VDD/2) / (VDD - Vt0), its foot current being set by the rppd string.

**Mismatch.** A write fails if node A is still below INV1's trip when the
word line leaves it too little time to finish, that is at the pulse less the
time INV1 and INV2 need after the trip. The margin is node A at that time
less the trip. M1, INV1 and the replica cell R1 are separate devices, so
three independent terms add: the spread of node A, the spread of the trip,
and the pulse's own spread, taken as the spread of R1's time to reach its
trip times node A's slope at the allowed time.

.. code-block:: text

   m        = mean(V_A) - mean(V_trip)
   s^2      = sigma_A^2 + sigma_trip^2 + (dV_A/dt * sigma_t)^2
   se^2     = sigma_A^2 / n_A + sigma_trip^2 / n_trip
   P_fail   = T_nu(-m / sqrt(s^2 + se^2))

The margin in sigmas is m / s. Its lower bound at 95% confidence puts half
of the risk on a lower bound of m (Student's t with Welch's degrees of
freedom) and half on an upper bound of s (chi-square with Satterthwaite's
degrees of freedom nu), so that both hold together. P_fail is the
probability that a further cell fails under the normal law, with the
uncertainty of the sampled means and sigmas carried by T_nu, the
distribution function of Student's t with nu degrees of freedom. The normal
law is assumed beyond the samples, which reach about 2.5 sigma.

The trip window (``write_window_v``) is the margin 1 ns after the word line
rises, without the pulse term, less 4.75 sigma. The hold SNM tail is its mean less
6 sigma.

**Ripple.** With VDD(t) = VDD + a sin(2 pi f t + phi) the node equations are
integrated on the rippled supply, and the chain's blocks are scaled at the
supply they meet. The cell's loop answers in well under a nanosecond, so for
ripple up to tens of MHz the hold butterfly follows the supply, and the
trough sets the hold margin. The model's own butterfly (INV1 against INV2 from
the fitted devices) gives the SNM's change with supply, which is applied to
the transistor butterfly at the mean supply.

2 Block simulations
===================

The model bench (``python3 -m model.bench``) runs the decks below through
the corner's header and the cell netlists of the sign-off run, so the drawn
blocks are their extracted layouts, and fits its parameters to them. Nothing
is typed in.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Deck
     - What it gives
     - Parameters
   * - ``devices``
     - drain current of M1, M2, INV1 and INV2 over gate and drain voltage,
       and M1 as a follower with its gate and drain at VDD, at the sizes read
       from the bitcell subcircuit
     - k, Vt0, alpha, p, lambda of each device, gamma of M1
   * - ``nodes``
     - small-signal capacitance of A, B and Q of a cell in a write, each at
       both rails, with the data Q load (kit MIM and wire estimate)
     - C_A, C_B, C_Q
   * - ``replica_nodes``
     - the same for the replica cells' B and Q in the drawn replica column,
       with the drawn detector
     - C of R1 and R0's B and Q
   * - ``end_path``
     - control, decoder and replica column with wl_end driven by the
       bench, one write from cells set to hold 0: the data word line's
       edge, the replica word line's lag, and wl_end to the word line
       falling
     - edge, lag, return delay
   * - ``completion`` (``model/decks/completion_writes.sp``)
     - the first two writes of ``benches/completion_alone.sp``, last replica
       node past 90% to done
     - detector delay
   * - ``guard`` (``model/decks/guard_code0.sp``)
     - code 0 of ``benches/guard.sp``, with the bench's eight sequencers,
       done to wl_end in two writes
     - guard delay
   * - ``hold_mismatch``
     - 100 cells, each its own mismatch draw (seed 11), the hold butterfly
       with the bitline low
     - spreads of the trip and the SNM
   * - ``follower_mismatch``
     - 100 more cells (seed 12), each with the data Q load, written 1 by the
       word line and bitline of the replica bench's write of bit 1: node A
       1 ns after the word line rises and at the time the write allows, its
       slope there, and the time it reaches the trip of the hold cell of the
       same number
     - spreads of node A and of R1's time to trip
   * - ``replica`` (``benches/replica.sp``)
     - the transistor write that the model is compared with: two writes of
       word 0 through the whole chain, and the word line and bitline of the
       write of bit 1 for ``follower_mismatch``
     - none, compared only

The fits of the device law are within 13.3 to 15.4% of the simulated
currents above a tenth of each device's peak (``device_fit_error_pct``,
largest at tt).

The end_path and guard decks and the replica bench take their step from the
truncation error (``trtol=1``) with a 100 ps maximum, and the guard and
detector decks run only the part of their benches that the model reads. At the five
corners of section 3 their figures agree with the references below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Reference and agreement
   * - detector delay
     - ``benches/completion_alone.sp``, the same to 0.01 ps
   * - guard delay at code 0
     - ``benches/guard.sp``, within 6 ps (0.2 ps at tt)
   * - word line edge, one write from cells set to hold 0
     - a second write with a 20 ps step, 4 to 7 ps longer
   * - wl_end to the word line falling, replica word line lag
     - the same, within 6 ps
   * - trip, 20 mV steps of the butterfly
     - 5 mV steps, within 0.3 mV (the SNM is in section 4)
   * - node A, 20 ps step of the follower deck
     - a 5 ps step, within 0.1 mV at tt

One model run took 112 to 141 CPU-seconds at the five corners
(``/usr/bin/time`` on ``signoff sim``), of which the replica bench took 57
to 85 s, end_path 14 to 17 s, the two mismatch decks 20 to 24 s together and
the model's own integration and fits about 6 s. The machine was shared with
other runs throughout (a load of about 7 on 8 cores). Under the same load
the decks of the previous revision took 429 to 541 CPU-seconds a corner.

3 Agreement at the five corners
===============================

The table below is from the model bench of the sign-off run of ``.ci/run``
on a clean clone of commit b78cf9c, at the five locked corners, with the
replica column, the detector and the guard delay extracted and the other
blocks as schematics with their estimated wire loads. The model row
``model_write_time`` takes the larger of the two errors and allows 15%.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Settle, model
     - Settle, transistors
     - Error
     - Pulse, model
     - Pulse, transistors
     - Error
   * - tt
     - 1.23 ns
     - 1.36 ns
     - -9.6%
     - 3.35 ns
     - 3.62 ns
     - -7.4%
   * - ss_cold
     - 1.72 ns
     - 1.88 ns
     - -8.7%
     - 4.71 ns
     - 4.56 ns
     - +3.3%
   * - ff_hot
     - 1.16 ns
     - 1.28 ns
     - -9.9%
     - 3.27 ns
     - 3.70 ns
     - -11.6%
   * - sf_cold
     - 1.39 ns
     - 1.54 ns
     - -9.5%
     - 3.67 ns
     - 3.89 ns
     - -5.6%
   * - fs_hot
     - 2.02 ns
     - 2.20 ns
     - -8.0%
     - 5.93 ns
     - 5.86 ns
     - +1.1%

The model's settle is 8 to 10% short at every corner. The model holds the
bitline at VDD, while the transistor write driver's 2 um PMOS sags as M1
draws its peak current, and the small-signal capacitances miss the charge of
the inverters' own switching. The replica's flip is predicted 0.2 to 0.3 ns
early for the same reasons, and the blocks of the chain, each simulated
alone, make up part of it. The replica bench's deck now runs at the default
truncation tolerance; against the tolerance of 1 used for the runs of
section 2, its settle and pulse at tt grew by 12 and 15 ps, which moved the
model's error at tt from -8.8 to -9.6%.

4 Mismatch and fail probability
===============================

The mismatch decks of the model bench hold 100 cells each, every cell its
own draw: ``hold_mismatch`` with seed 11 for the trip and the SNM, and
``follower_mismatch`` with seed 12 for node A. The figures below are from
the same run as section 3, at the corner's own supply.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Trip, mean
     - Trip, sigma
     - Node A at 1 ns
     - Node A, sigma
     - Window
     - SNM less 6 sigma
   * - tt
     - 1.390 V
     - 11.8 mV
     - 2.250 V
     - 6.5 mV
     - 0.80 V
     - 1.194 V
   * - ss_cold
     - 1.166 V
     - 11.1 mV
     - 1.667 V
     - 5.6 mV
     - 0.44 V
     - 0.962 V
   * - ff_hot
     - 1.493 V
     - 12.5 mV
     - 2.602 V
     - 6.4 mV
     - 1.04 V
     - 1.218 V
   * - sf_cold
     - 1.201 V
     - 11.1 mV
     - 1.690 V
     - 5.5 mV
     - 0.43 V
     - 0.959 V
   * - fs_hot
     - 1.120 V
     - 11.3 mV
     - 1.796 V
     - 5.6 mV
     - 0.62 V
     - 0.952 V

.. list-table::
   :header-rows: 1
   :widths: 13 12 12 12 12 13 13 13

   * - Corner
     - Time allowed
     - Node A then
     - Margin
     - Sigma
     - Margin, sigmas
     - Lower bound, 95%
     - Fails per bit
   * - tt
     - 2.27 ns
     - 2.320 V
     - 0.930 V
     - 13.2 mV
     - 70.2
     - 62.1
     - 8e-116
   * - ss_cold
     - 3.21 ns
     - 1.722 V
     - 0.556 V
     - 12.6 mV
     - 44.0
     - 38.9
     - 5e-89
   * - ff_hot
     - 2.24 ns
     - 2.690 V
     - 1.197 V
     - 13.9 mV
     - 86.1
     - 75.9
     - 1e-125
   * - sf_cold
     - 2.46 ns
     - 1.739 V
     - 0.538 V
     - 12.7 mV
     - 42.4
     - 37.5
     - 3e-87
   * - fs_hot
     - 4.15 ns
     - 1.906 V
     - 0.786 V
     - 12.8 mV
     - 61.3
     - 54.3
     - 1e-108

Node A's spread is 5.5 to 6.5 mV at every corner and the trip's 11.1 to
12.5 mV, so the trip sets most of the margin's sigma. R1's time to reach its
trip spreads by 2.1 to 4.3 ps, and at a slope of node A of 12 to 34 mV/ns by the
allowed time this adds well under 0.1 mV to the sigma. The worst margin is
42.4 sigma at sf_cold, and at 95% confidence it is above 37.5 sigma.

The 100 samples of each deck reach about 2.5 sigma, and everything beyond
rests on the normal law. D'Agostino and Pearson's test gives p-values of
0.13 to 0.27 for the trip, which do not speak against it, but nothing here
shows the tail at tens of sigmas. The printed probability, 3e-87 at
sf_cold, is that of the normal law with the sampled means and sigmas as
uncertain as 100 samples leave them, which is what keeps it from vanishing:
with the sigmas taken as exact it would be below 1e-300 at every corner. It
says that mismatch of M1, INV1 and R1 alone does not fail a write; a defect
or a tail far from normal would.

The follower deck drives its copies with the word line and the bitline of
bit 1 in the replica bench's checkerboard write, which carry the decoder's
edge and the write driver's sag under the 16 M1 drains (about 25 mV at tt).
All copies share the two waveforms, so one copy's M1 does not sag its own
bitline. Each copy carries the data Q load, which does not reach node A
while the word line holds M2 off. Both waveforms are held from the moment
the word line starts to fall, since the model, not the transistor write,
decides when it leaves. Against a bitline tied to VDD, a ramped word line
and an unloaded Q, node A at 1 ns moved by -15 to +2 mV (fs_hot the most)
and the margins by less than 0.1 sigma.

The margin leaves out the mismatch of INV1 and INV2 in the time they need
after the trip, and that of R0, the completion detector, the guard delay and
the return through the control and decoder in the pulse. The bench prints
this with its figures.

The hold SNM comes from the same butterflies. On the return curve node A is
held low only by M2 and leakage, and where the DC sweep leaves it depends on
the sweep's step: at -40 C the 20 mV steps of the deck give a mean SNM 30 to
35 mV and a tail 30 to 45 mV below those of 5 mV steps, at the same trip. The tail is therefore a rough
figure, and the hold SNM's spread is held to the specification by the snm
bench's own mismatch rows (``snm_mc_mean``, ``snm_mc_sigma``).

5 Records over supply and temperature
=====================================

``make model-records`` runs the model bench at typical devices at -40, 27 and
125 C, and at ss_cold and sf_cold, each at 2.7, 3.0, 3.3 and 3.6 V
(``model/records.toml``). Each point is fitted to its own block simulations
and compared with the replica bench at that point. These records, and the
ripple check of section 6, were made while the end-path deck still raised
its stand-in wl_end 4 ns after CLK rather than 7 ns
(``doc/failures/model_fault_end_path.rst``), and while one mismatch deck
held both the hold and the follower copies under seed 11
(``doc/failures/model_mismatch_transient.rst``). Rerun at tt, ss_cold and
fs_hot, the later wl_end moved the pulse errors by about 0.1 points, and the
settle errors not at all. The new follower draws moved the margins by at most
1 sigma. They also predate the end-path deck's single write, the guard and
detector decks of the model's own, the follower deck's transistor word line,
bitline and Q load, and the margin's bound and Student's-t probability, and
have not been rerun since. At the five corners those changes moved the
settle and pulse errors by at most 0.8 points and the margins by less than
0.1 sigma, and the records' fail probabilities are the bound of 1e-300 that
the bench printed then.

The model's write time against the transistors' over supply, as the settle
error and the pulse error at each point:

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - 2.7 V
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - tt, -40 C
     - -8.2%, -1.1%
     - -9.0%, -4.8%
     - -8.5%, -7.2%
     - -8.9%, -9.0%
   * - tt, 27 C
     - -8.1%, -0.6%
     - -8.1%, -4.2%
     - -8.4%, -6.8%
     - -8.5%, -8.7%
   * - tt, 125 C
     - -8.1%, -1.3%
     - -8.2%, -4.2%
     - -8.4%, -6.3%
     - -8.4%, -8.1%
   * - ss, -40 C
     - -9.2%, +3.9%
     - -9.1%, -0.8%
     - -9.4%, -3.4%
     - -9.7%, -5.0%
   * - sf, -40 C
     - -8.8%, -5.2%
     - -8.8%, -8.3%
     - -9.0%, -10.3%
     - -9.2%, -11.7%


The write margin at each point, in sigmas of the combined spread of node A and
INV1's trip, and the trip window:

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - 2.7 V
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - ss, -40 C
     - 45 sigma, 0.45 V
     - 55 sigma, 0.58 V
     - 65 sigma, 0.73 V
     - 75 sigma, 0.89 V
   * - sf, -40 C
     - 43 sigma, 0.43 V
     - 54 sigma, 0.56 V
     - 63 sigma, 0.72 V
     - 72 sigma, 0.87 V
   * - tt, -40 C
     - 49 sigma, 0.50 V
     - 60 sigma, 0.64 V
     - 70 sigma, 0.80 V
     - 79 sigma, 0.96 V
   * - tt, 27 C
     - 51 sigma, 0.52 V
     - 61 sigma, 0.65 V
     - 71 sigma, 0.80 V
     - 80 sigma, 0.95 V
   * - tt, 125 C
     - 56 sigma, 0.56 V
     - 66 sigma, 0.70 V
     - 75 sigma, 0.84 V
     - 84 sigma, 0.97 V


Over the 20 points the model's settle is 8.1 to 9.7% short, and its pulse
lies within -11.7 to +3.9% of the transistors'. At typical devices the pulse
error moves from about -1% at 2.7 V to about -9% at 3.6 V, so the model's
pulse shortens with supply faster than the transistors' does. The record
shows the margin in sigmas, which falls to 43 sigma at sf_cold and 2.7 V
and is nowhere near the 4.75 sigma of the trip window's allowance.

.. figure:: write_time.png
   :width: 100%

   Write time against VDD at typical devices: model lines and transistor
   points. Left, the word line rising to the farthest cell settled. Right,
   the word line rising to the word line falling.

6 Ripple
========

``make model-records`` also runs the ripple check (``python3 -m
model.ripple_check``) at tt, 3.3 V and 27 C. It runs the replica bench once
with a clean supply, to find when the timed write's word line rises, and
once with 0.15 V of 10 MHz sine on the macro's VDD, phased so that its trough
comes 1.5 ns after that word line rises. The bench supply of the inputs stays
clean. The model integrates the same write on the same rippled supply. The
replica bench takes its 10% bands from the supply at 0 ns, 3.29 V with this
phase, and the model does too for this comparison.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, 0.15 V at 10 MHz
     - Model
     - Transistors
     - Error
   * - Word line rising to the farthest cell settled
     - 1.40 ns
     - 1.51 ns
     - -7.1%
   * - Word line rising to the word line falling
     - 3.69 ns
     - 3.82 ns
     - -3.3%
   * - Hold SNM at the trough, 3.15 V
     - 1.194 V
     - 1.185 V
     - +0.8%

Against the same write with a clean supply (section 3) the ripple lengthens
the transistors' settle by 0.17 ns and their pulse by 0.18 ns. The model
gives 0.18 ns for the settle and 0.31 ns for the pulse, because it scales
the whole chain at the supply met when the replicas flip, near the trough,
while the transistors' detector, guard delay and return run as the supply
recovers. For the hold margin the snm bench was run at 3.3 V and at the
trough, 3.15 V, as DC supplies, so the transistor butterfly was not run
under a moving supply. The model's butterfly gives 2.8% less SNM at the
trough, and the transistors give 3.6%.

7 Planted fault
===============

The fault ``access_device_long`` draws M1 of every data cell 6.0 um long in
place of 0.6 um. The drawn replica cells keep their M1, so the replica column
no longer tracks the data. At sf_cold the data cells settle 4.25 ns after the
word line rises, after it has already fallen at 3.77 ns, while the model,
which takes the replica cells as copies of the data cell, predicts a pulse of
6.58 ns. The model's write time misses the pulse at every corner, which fails
``model_write_time``:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Settle error
     - Pulse error
     - Window
     - Margin
   * - tt
     - -15.3%
     - +55.6%
     - 0.32 V
     - 57.6 sigma
   * - ss_cold
     - -3.7%
     - +79.3%
     - 0.03 V
     - 34.3 sigma
   * - ff_hot
     - -19.2%
     - +48.3%
     - 0.54 V
     - 70.9 sigma
   * - sf_cold
     - -3.0%
     - +74.4%
     - 0.09 V
     - 33.0 sigma
   * - fs_hot
     - -13.3%
     - +63.6%
     - 0.18 V
     - 50.3 sigma

In every one of these writes the transistor word line starts to fall 3.1 to
5.0 ns after rising, before the time the model allows, and the follower deck
holds it high from there, so the window and the margin are those of the
model's pulse. These figures are from ``signoff sim`` of the model bench at
the five corners on a patched copy of the same working tree as section 3. An
earlier run of the fault in sign-off gave misses of 52, 44 and 71% at tt,
ff_hot and sf_cold (``doc/failures/model_fault_end_path.rst``).
