=====================
Write-time model
=====================

The Python package ``model/`` predicts the write of a word from the devices
and loads that set it, with parameters fitted to block simulations at the
corner being run. The sign-off bench ``model`` compares it with a transistor
write at the same corner and gives the write-fail probability per bit from a
fixed-seed mismatch run. Records over supply and temperature, which CI cannot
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
time INV1 and INV2 need after the trip. M1 and INV1 are separate devices, so
the node-A level and the trip add in quadrature, and

.. code-block:: text

   P_fail = Q((mean(V_A) - mean(V_trip)) / sqrt(sigma_A^2 + sigma_trip^2))

The trip window of the plan is the same margin 1 ns after the word line
rises, less 4.75 sigma. The hold SNM tail is its mean less 6 sigma.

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
       bench: the data word line's edge, the replica word line's lag, and
       wl_end to the word line falling
     - edge, lag, return delay
   * - ``completion`` (``benches/completion_alone.sp``)
     - last replica node past 90% to done
     - detector delay
   * - ``guard`` (``benches/guard.sp``)
     - done to wl_end at code 0, two writes
     - guard delay
   * - ``hold_mismatch``, ``follower_mismatch``
     - 100 cells, each its own mismatch draw (seed 11): the hold butterfly
       with the bitline low, and 100 more cells (seed 12): node A 1 ns after
       the word line rises and at the time the write allows
     - spreads of the trip, node A and the SNM
   * - ``replica`` (``benches/replica.sp``)
     - the transistor write that the model is compared with: two writes of
       word 0 through the whole chain
     - none, compared only

The fits of the device law are within 15% of the simulated currents above a
tenth of each device's peak (``device_fit_error_pct``). One model run takes
about six minutes alone on this machine.

3 Agreement at the five corners
===============================

The table below is from ``signoff sim signoff/sessiletrimram.toml model`` at
the five locked corners on the design as committed, with the replica column,
the detector and the guard delay extracted. The sign-off run of ``make
check`` gave the same figures where it was compared (tt, ss_cold, ff_hot and
fs_hot). The model row ``model_write_time`` takes the larger of the two
errors and allows 15%.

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
     - 1.34 ns
     - -8.4%
     - 3.39 ns
     - 3.63 ns
     - -6.7%
   * - ss_cold
     - 1.71 ns
     - 1.89 ns
     - -9.2%
     - 4.77 ns
     - 4.59 ns
     - +4.0%
   * - ff_hot
     - 1.15 ns
     - 1.26 ns
     - -8.6%
     - 3.30 ns
     - 3.71 ns
     - -11.0%
   * - sf_cold
     - 1.39 ns
     - 1.52 ns
     - -8.8%
     - 3.72 ns
     - 3.92 ns
     - -5.1%
   * - fs_hot
     - 2.02 ns
     - 2.19 ns
     - -7.9%
     - 5.99 ns
     - 5.88 ns
     - +1.8%

The model's settle is 8 to 9% short at every corner. The model holds the
bitline at VDD, while the transistor write driver's 2 um PMOS sags as M1
draws its peak current, and the small-signal capacitances miss the charge of
the inverters' own switching. The replica's flip is predicted 0.2 to 0.3 ns
early for the same reasons, and the blocks of the chain, each simulated
alone, make up part of it.

4 Mismatch and fail probability
===============================

The mismatch runs of the model bench (``hold_mismatch``, seed 11, and
``follower_mismatch``, seed 12) give, at the corner's own supply:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Trip, mean
     - Trip, sigma
     - Node A at 1 ns
     - Window
     - Margin
     - SNM less 6 sigma
   * - tt
     - 1.390 V
     - 11.8 mV
     - 2.248 V
     - 0.79 V
     - 70 sigma
     - 1.195 V
   * - ss_cold
     - 1.166 V
     - 11.1 mV
     - 1.672 V
     - 0.45 V
     - 44 sigma
     - 0.993 V
   * - ff_hot
     - 1.493 V
     - 12.5 mV
     - 2.599 V
     - 1.04 V
     - 86 sigma
     - 1.219 V
   * - sf_cold
     - 1.201 V
     - 11.1 mV
     - 1.694 V
     - 0.43 V
     - 43 sigma
     - 1.003 V
   * - fs_hot
     - 1.120 V
     - 11.3 mV
     - 1.810 V
     - 0.63 V
     - 61 sigma
     - 0.955 V

Node A's spread is 5.5 to 6.4 mV at every corner. The margin is node A at the
time the write allows less the trip, in sigmas of their combined spread. At
43 sigma (sf_cold, the worst) the normal law gives a probability far below
the smallest a double can hold, so the bench prints ``write_fail_per_bit`` at
its bound of 1e-300, against the stretch row's 1e-6. The 100 samples reach
about 2.5 sigma. Beyond that the normal law is an extrapolation: D'Agostino
and Pearson's test gives p-values from 0.13 to 0.27 for the trip, which do
not speak against it, but nothing here shows the tail at tens of sigmas. The
figure says only that mismatch of M1 and INV1 alone does not fail a write;
a defect or a tail far from normal would.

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
1 sigma.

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
pulse shortens with supply faster than the transistors' does. Every write-fail probability is
printed at its bound of 1e-300, so the record shows the margin in sigmas,
which falls to 43 sigma at sf_cold and 2.7 V and is nowhere near the 4.75
sigma of the trip window's allowance.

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
no longer tracks the data. At sf_cold the data cells settle 4.27 ns after the
word line rises, after it has already fallen at 3.81 ns, while the model,
which takes the replica cells as copies of the data cell, predicts a pulse of
6.62 ns. The model's settle stays within 5% of the transistors', and its
write time misses the pulse by 74% at sf_cold and 78% at ss_cold, which fails
``model_write_time``. The write window falls from 0.43 to 0.04 V at sf_cold
and to -0.09 V at ss_cold. These figures are from ``signoff sim`` of the
model bench at sf_cold and ss_cold on a patched copy. An earlier run of the
fault in sign-off gave misses of 52, 44 and 71% at tt, ff_hot and sf_cold
(``doc/failures/model_fault_end_path.rst``).
