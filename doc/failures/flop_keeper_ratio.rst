Flip-flop keeper lost to the master stack
=========================================

The first flip-flop of ``control`` held its master and slave nodes with
unclocked long-channel keepers (W = 0.3 um, L = 3 um), so that only four of its
devices were clocked. On the ``front_end`` bench at ss_cold the master node of
the ``wr`` flop stuck at 0.83 V: the keeper's NMOS (about 26 uA) beat the
clocked inverter's two-PMOS stack (about 20 uA), so ``wr`` never rose and WLEN
stayed low in every write.

The keepers are now clocked inverters, as in a plain C2MOS flip-flop. Nothing
is ratioed, and the clock load rises from four to eight minimum devices per
flop.
