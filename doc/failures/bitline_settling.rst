Bitlines settled after WLEN with the drawn cell's M1
====================================================

The write drivers and the ``ck2`` delay were first sized for a narrow M1. Once
``bitcell.sp`` set M1 to W = 2 um, each bitline carried about 30 fF of M1
drains on top of its 20 fF wire, and on the ``front_end`` bench at ss_cold the
slowest bitline reached 90% of VDD 0.07 ns after WLEN had started to rise.
In the same run ``ck1`` rose only 0.02 ns after the last data flop output and
before ``wr``, so BLEN could have pulsed with the previous cycle's ``wr``.

The driver PMOS went from 1.5 um to 3.5 um, the BLEN gate and buffer were
widened, and the first stage of the ``ck1`` delay was lengthened to L = 2 um.
At every corner the bitlines now settle at least 0.34 ns before WLEN starts
to rise, and ``ck1`` trails the last flop output by at least 0.23 ns.
