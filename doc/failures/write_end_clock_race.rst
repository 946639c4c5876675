Write end raced CLK falling at fs_hot
=====================================

In the macro bench of the first circuit at fs_hot (2.7 V, 125 C, slow PMOS),
the word line fell 0.08 ns after CLK fell, although wl_end still came before
it. CLK to the word line rising took 4.5 ns, the farthest cell settled
2.2 ns later, wl_end came 2.1 ns after that and the word line fell 1.3 ns
after wl_end.

Most of the front end was waiting: the flip-flops' clock-to-output, then a
delayed clock of two long-channel stages ahead of BLEN, then four more ahead
of WLEN to cover bitline settling, then the row NAND3 loaded by WLEN. The
registers are now latches transparent while CLK is low, so the address is
decoded and the data reaches the drivers before CLK rises. BLEN rises with
the CLK pin, and WLEN rises once the replica bitline, which carries a data
bitline's load, is sensed at half VDD. On the 4-cycle bench at fs_hot the
word line now falls 0.90 ns before CLK falls, and 3.1 to 4.3 ns before it at
the other corners.

Gating WLEN in the high predecoder with a NOR2 (for energy) first cost
0.5 ns of that margin, because the NOR's series PMOS raises the enabled
predecode line. The NOR's PMOS were widened to 4 um and the replica bitline
sense trip lowered from 0.6 to 0.5 of VDD.

When the completion detector and the guard delay were drawn, their extracted
wiring slowed done and wl_end, and the margin at fs_hot fell below the
0.5 ns that the project holds. The done pull-up stack was widened to 2 um,
the guard delay's foot to eight 1 um fingers mirroring a 0.3 um diode (27x),
and the fall path of the decoder and word-line driver was widened. The
sign-off run of the committed design gives 0.72 ns at fs_hot and 3.06 to
4.26 ns at the other corners (``word_line_before_clk_fall``). At the range
crossing of ss devices with 125 C the word line still falls after CLK
(``doc/crossings.rst``).
