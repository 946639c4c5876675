Front-end bench stalled in the default solver
=============================================

The ``front_end`` bench (about 1,700 PSP devices, 11,500 equations) ran for
more than 15 minutes at ss_cold without finishing. ngspice's default sparse
solver spent about 0.3 s on each matrix factorisation, and the operating point
alone took over 170 s.

The deck now sets ``.option klu``. The same operating point takes 0.13 s of
factorisation, and the whole bench runs in about three minutes at any corner.
The bench uses no ``.noise``, which KLU does not support.
