* ==============================================================================
* input_buffer.sp    bench inverter pair for macro inputs
* ==============================================================================
* Bench-side only: it shapes the PWL stimulus into a real gate edge and sits
* on the bench supply, so its current is not counted in the macro's energy.

.subckt input_buffer in out vbench vss
xp1 mid in  vbench vbench sg13_hv_pmos w=1.0u l=0.5u
xn1 mid in  vss    vss    sg13_hv_nmos w=0.5u l=0.6u
xp2 out mid vbench vbench sg13_hv_pmos w=4.0u l=0.5u
xn2 out mid vss    vss    sg13_hv_nmos w=2.0u l=0.6u
.ends input_buffer
