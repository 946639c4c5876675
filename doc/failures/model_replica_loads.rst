Replica cells taken as data cells
=================================

The model first took the replica cells' flip to equal the data cell's. Its
word-line pulse came out 15 to 18% short of the transistors' at tt, sf_cold
and ff_hot, against the 15% of ``model_write_time``.

The replica bench showed R1 passing 90% about 0.5 ns after the farthest data
cell had settled, while the replica word line rose with the data word line.
The replica cells' Q and B nodes also carry the completion detector's gates
and the drawn wiring of the replica column, 41 to 47 fF on Q against 35 to
39 fF on a data Q.

The model now has a block deck of its own for the replica nodes, the drawn
replica column with the drawn detector, and integrates R1 and R0 with those
loads. The pulse then agrees within -11.1 to +3.9% at the five corners.
