* ==============================================================================
* replica_column.sp    replica word line, replica cells and clear devices
* ==============================================================================

.subckt replica_column wlen rbl1 rbl0 clear clearb r1q r1b r0q r0b rwwl vdd vss

* ------------------------------------------------------------------------------
* Replica word-line driver
* ------------------------------------------------------------------------------
* NAND3 and driver copied from the row of row_decoder.sp, sizes unchanged, so
* that rwwl rises and falls with a data word line. The predecode inputs are
* tied high, and their devices stay in place for the load they put on wg.

xwn1 wg   wlen w1  vss sg13_hv_nmos w=1.5u l=0.6u  $ row copy, WLEN next to the output
xwn2 w1   vdd  w2  vss sg13_hv_nmos w=1.5u l=0.6u  $ row copy, predecode tied high
xwn3 w2   vdd  vss vss sg13_hv_nmos w=1.5u l=0.6u  $ row copy, predecode tied high
xwp1 wg   wlen vdd vdd sg13_hv_pmos w=1.5u l=0.5u  $ row copy
xwp2 wg   vdd  vdd vdd sg13_hv_pmos w=0.5u l=0.5u  $ row copy, off, load only
xwp3 wg   vdd  vdd vdd sg13_hv_pmos w=0.5u l=0.5u  $ row copy, off, load only
xwdn rwwl wg   vss vss sg13_hv_nmos w=3u   l=0.6u  $ row copy
xwdp rwwl wg   vdd vdd sg13_hv_pmos w=8u   l=0.5u  $ row copy

cwwl rwwl vss 30f  $ word-line wire estimate

* ------------------------------------------------------------------------------
* Dummy gate loads on rwwl
* ------------------------------------------------------------------------------
* Each position copies a cell's M1 and M2 gates. Source, drain and body sit on
* one rail, so a dummy has no channel or junction leakage path.

xd0m1  vss rwwl vss vss sg13_hv_nmos w=2u   l=0.6u  $ cell M1 gate
xd0m2  vdd rwwl vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ cell M2 gate
xd1m1  vss rwwl vss vss sg13_hv_nmos w=2u   l=0.6u  $ cell M1 gate
xd1m2  vdd rwwl vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ cell M2 gate
xd2m1  vss rwwl vss vss sg13_hv_nmos w=2u   l=0.6u  $ cell M1 gate
xd2m2  vdd rwwl vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ cell M2 gate
xd3m1  vss rwwl vss vss sg13_hv_nmos w=2u   l=0.6u  $ cell M1 gate
xd3m2  vdd rwwl vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ cell M2 gate
xd4m1  vss rwwl vss vss sg13_hv_nmos w=2u   l=0.6u  $ cell M1 gate
xd4m2  vdd rwwl vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ cell M2 gate
xd5m1  vss rwwl vss vss sg13_hv_nmos w=2u   l=0.6u  $ cell M1 gate
xd5m2  vdd rwwl vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ cell M2 gate
xd6m1  vss rwwl vss vss sg13_hv_nmos w=2u   l=0.6u  $ cell M1 gate
xd6m2  vdd rwwl vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ cell M2 gate
xd7m1  vss rwwl vss vss sg13_hv_nmos w=2u   l=0.6u  $ cell M1 gate
xd7m2  vdd rwwl vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ cell M2 gate
xd8m1  vss rwwl vss vss sg13_hv_nmos w=2u   l=0.6u  $ cell M1 gate
xd8m2  vdd rwwl vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ cell M2 gate
xd9m1  vss rwwl vss vss sg13_hv_nmos w=2u   l=0.6u  $ cell M1 gate
xd9m2  vdd rwwl vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ cell M2 gate
xd10m1 vss rwwl vss vss sg13_hv_nmos w=2u   l=0.6u  $ cell M1 gate
xd10m2 vdd rwwl vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ cell M2 gate
xd11m1 vss rwwl vss vss sg13_hv_nmos w=2u   l=0.6u  $ cell M1 gate
xd11m2 vdd rwwl vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ cell M2 gate
xd12m1 vss rwwl vss vss sg13_hv_nmos w=2u   l=0.6u  $ cell M1 gate
xd12m2 vdd rwwl vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ cell M2 gate
xd13m1 vss rwwl vss vss sg13_hv_nmos w=2u   l=0.6u  $ cell M1 gate
xd13m2 vdd rwwl vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ cell M2 gate
xd14m1 vss rwwl vss vss sg13_hv_nmos w=2u   l=0.6u  $ cell M1 gate
xd14m2 vdd rwwl vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ cell M2 gate
xd15m1 vss rwwl vss vss sg13_hv_nmos w=2u   l=0.6u  $ cell M1 gate
xd15m2 vdd rwwl vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ cell M2 gate

* ------------------------------------------------------------------------------
* Replica cells
* ------------------------------------------------------------------------------
* R1 is written 0 to 1 from rbl1 and R0 1 to 0 from rbl0. Their read taps are
* off, with rl on VSS.

xr1   rbl1 rwwl vss vdd vss r1q r1a r1b vdd vss bitcell
xr0   rbl0 rwwl vss vdd vss r0q r0a r0b vdd vss bitcell

* q loads, a copy of a data q
xr1trim r1q vss cap_cmim w=3.6u l=3.6u  $ 20 fF trim input
cr1q    r1q vss 15f                     $ q wire estimate
xr0trim r0q vss cap_cmim w=3.6u l=3.6u  $ 20 fF trim input
cr0q    r0q vss 15f                     $ q wire estimate

* ------------------------------------------------------------------------------
* Clear devices
* ------------------------------------------------------------------------------
* Each overrides only M2 (0.3 um) on node a, so the clear takes about as long
* as a write of the same cell.

xclr1 r1a clear  vss vss sg13_hv_nmos w=0.6u l=0.6u  $ twice M2's strength, R1 to 0
xclr0 r0a clearb vdd vdd sg13_hv_pmos w=1u   l=0.5u  $ beats INV2's NMOS through M2, R0 to 1

* ------------------------------------------------------------------------------
* Replica bitlines
* ------------------------------------------------------------------------------
* 20 fF wire and the M1 drains of the other 15 cells of a column, each
* dummy with its gate and source on VSS like a cell that stores 0.

crbl1 rbl1 vss 20f  $ bitline wire estimate
crbl0 rbl0 vss 20f  $ bitline wire estimate

xb1d0  rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb1d1  rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb1d2  rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb1d3  rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb1d4  rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb1d5  rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb1d6  rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb1d7  rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb1d8  rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb1d9  rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb1d10 rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb1d11 rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb1d12 rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb1d13 rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb1d14 rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain

xb0d0  rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb0d1  rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb0d2  rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb0d3  rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb0d4  rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb0d5  rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb0d6  rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb0d7  rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb0d8  rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb0d9  rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb0d10 rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb0d11 rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb0d12 rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb0d13 rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain
xb0d14 rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u  $ cell M1 drain

.ends replica_column
