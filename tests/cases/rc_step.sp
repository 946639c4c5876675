rc step: 1 kohm into 1 pF, 1 V step at 1 ns
* ==============================================================================
* rc_step.sp        known-answer deck for the raw-file reader
* ==============================================================================
vstep in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.tran 10p 6n
.control
set num_threads=1
run
set filetype=binary
write rc_step.raw v(in) v(out) i(vstep)
.endc
.end
