Node capacitance read at too low a frequency
============================================

The model's first node deck read each node's capacitance from the imaginary
part of an AC current at 1 MHz. At ss_cold it gave 39 fF for node B held at
VDD, against 9.4 fF at tt, and a second run of the same deck gave 28 fF. The
model's write of 1 then took 2.73 ns against the transistors' 1.89 ns.

Node B held at VDD fights INV1, whose NMOS is on, so the source carries a
conductive current a thousand times its capacitive one at 1 MHz. The
capacitive part was below the solver's relative tolerance of 1e-3 and came
out as noise.

The deck now runs at 1 GHz, where the capacitive current is of the same order
as the conductive one and the kit's quasi-static devices still show their
charge alone. Node B at VDD then reads 9.2 fF at ss_cold.
