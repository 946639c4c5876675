Transient operating point in the snm bench
==========================================

The snm bench draws each half of the butterfly with a DC sweep of one node
forced through 1 mohm, first with the bitline at VSS and then at VDD. In the
sign-off run of fs_hot, the -40 C point of the hold_snm row reaches one
operating point only through ngspice's transient fallback. It is the first
point of the fourth sweep (bitline at VDD, B forced, B at 0 V), where Newton,
gmin stepping and source stepping all fail. No other sweep of that run falls
back, and neither does any of the 50 mismatch samples at 125 C. The fs_cold
crossing repeats the same point, since the bench holds no rppd or MIM device.

No figure depends on the point found. With B forced the loop is broken, and Q
and A follow B. The fallback gave A at 1.2 uV above VDD, Q at VDD and B at
0 V, which is where a sweep of the same curve down from VDD ends (A at
2.7000000 V). The hold_snm row and both mismatch rows read ``snm_v``, which
comes from the two sweeps with the bitline at VSS, and those converge at once.
The fourth sweep was also run from 1 mV, where Newton converges at once. In
``signoff sim signoff/sessiletrimram.toml snm --corner fs_hot`` and in the same
run with ``--samples 0``, hold_snm (0.980113 V), snm_mc_mean (1.009946 V),
snm_mc_sigma (0.008640805 V) and every figure of the bitline at VSS and of
the mismatch samples printed as before. Only the -40 C figures with the
bitline at VDD moved, by 0.07 mV at most.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - fs_hot, -40 C, bitline at VDD
     - Sweep from 0 V (fallback)
     - Sweep from 1 mV
   * - ``snm_bl_high_v``
     - 0.2315 V
     - 0.23147 V
   * - ``a_low_bl_high_v``
     - 0.86378 V
     - 0.86385 V
   * - ``trip_margin_bl_high_v``
     - 0.25149 V
     - 0.25142 V

The start at 1 mV moved the fallback to a point inside the same sweep at
ss_cold and -40 C, so the deck keeps its start at 0 V.

The curve with the bitline at VDD is fragile at -40 C for another reason.
While B is high, node A is set by femtoamperes (M1's leakage from the high
bitline against M2 and the kit's 1e-15 S), below what Newton's tests resolve,
so the sweep's path chooses the answer. Swept down from VDD at fs and -40 C,
A stays near 0.53 V over most of the range instead of 0.864 V, and
``snm_bl_high_v`` reads 0.536 V instead of 0.231 V. An operating point started
from nodesets of A at 0.53 V and at 0.86 V converges to 0.8638 V in both
cases, which agrees with the upward sweep that the bench uses. The bitline-high
figures at -40 C therefore hold for the upward sweep only. No row reads them.
