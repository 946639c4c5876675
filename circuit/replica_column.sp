* ==============================================================================
* replica_column.sp    replica word line, replica cells and clear devices
* ==============================================================================

* ------------------------------------------------------------------------------
* Copy of the decoder's enable gate, select input tied to its selected level
* ------------------------------------------------------------------------------

.subckt enable_nor_copy out enb vdd vss
xp1   out  enb  np   vdd sg13_hv_pmos w=2u   l=0.5u  $ half of enable_nor
xp2   np   vss  vdd  vdd sg13_hv_pmos w=2u   l=0.5u  $ half, select tied low
xn1   out  enb  vss  vss sg13_hv_nmos w=1u   l=0.6u  $ a third of enable_nor's, ends rwwl after a data word line
xn2   out  vss  vss  vss sg13_hv_nmos w=0.3u l=0.6u  $ copy, off, load only
.ends enable_nor_copy

.subckt replica_column wlenb rbl1 rbl0 clear r1q r1b r0q r0b rwwl vdd vss

* ------------------------------------------------------------------------------
* Replica word-line driver
* ------------------------------------------------------------------------------
* The enable gate, the enabled predecode line with its load, the row NAND2
* and the driver are copied from row_decoder.sp at half width on the path
* that raises rwwl. The devices that end the write (the enable gate's NMOS,
* the NAND2's whi PMOS and the driver's NMOS) are a third of the row's or
* less, so that rwwl falls after a data word line, which the bitline
* release waits for. The select inputs are tied to their selected levels,
* and their devices stay in place for their load. Each wire estimate copied
* from the data side is drawn as the column's own wire and topped up with
* 5 fF MIM units to the estimate. The extracted wiring of this layout gave
* whi 10.5 fF and rwwl 22 fF, above the 10 fF and 15 fF they copy (half of
* the 20 fF predecode and 30 fF word-line estimates), so neither has a unit.

xwe   whi  wlenb vdd vss enable_nor_copy
xwl1  vss  whi vss vss sg13_hv_nmos w=0.75u l=0.6u  $ half a row NAND2's NMOS input, three unselected rows
xwl2  vss  whi vss vss sg13_hv_nmos w=0.75u l=0.6u  $ half a row NAND2's NMOS input
xwl3  vss  whi vss vss sg13_hv_nmos w=0.75u l=0.6u  $ half a row NAND2's NMOS input
xwl1p vdd  whi vdd vdd sg13_hv_pmos w=1.25u l=0.5u  $ 0.36 of a row NAND2's PMOS input, as xwp1
xwl2p vdd  whi vdd vdd sg13_hv_pmos w=1.25u l=0.5u  $ 0.36 of a row NAND2's PMOS input, as xwp1
xwl3p vdd  whi vdd vdd sg13_hv_pmos w=1.25u l=0.5u  $ 0.36 of a row NAND2's PMOS input, as xwp1

xwn1 wg   whi  w1  vss sg13_hv_nmos w=0.75u l=0.6u $ half row, whi next to the output
xwn2 w1   vdd  vss vss sg13_hv_nmos w=0.75u l=0.6u $ half row, low predecode tied high
xwp1 wg   whi  vdd vdd sg13_hv_pmos w=1.25u l=0.5u $ 0.36 of a row's, ends rwwl after a data word line
xwp2 wg   vdd  vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ row copy, off, load only
xwdn rwwl wg   vss vss sg13_hv_nmos w=1.5u l=0.6u  $ 0.3 of a row's, rwwl falls after a data word line
xwdp rwwl wg   vdd vdd sg13_hv_pmos w=4u   l=0.5u  $ half row driver

* ------------------------------------------------------------------------------
* Dummy gate loads on rwwl
* ------------------------------------------------------------------------------
* Each position copies a cell's M1 and M2 gates. Source, drain and body sit on
* one rail, so a dummy has no channel or junction leakage path.

xd0m1  vss rwwl vss vss sg13_hv_nmos w=2u   l=0.6u ng=2  $ cell M1 gate
xd0m2  vdd rwwl vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ cell M2 gate
xd1m1  vss rwwl vss vss sg13_hv_nmos w=2u   l=0.6u ng=2  $ cell M1 gate
xd1m2  vdd rwwl vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ cell M2 gate
xd2m1  vss rwwl vss vss sg13_hv_nmos w=2u   l=0.6u ng=2  $ cell M1 gate
xd2m2  vdd rwwl vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ cell M2 gate
xd3m1  vss rwwl vss vss sg13_hv_nmos w=2u   l=0.6u ng=2  $ cell M1 gate
xd3m2  vdd rwwl vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ cell M2 gate
xd4m1  vss rwwl vss vss sg13_hv_nmos w=2u   l=0.6u ng=2  $ cell M1 gate
xd4m2  vdd rwwl vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ cell M2 gate
xd5m1  vss rwwl vss vss sg13_hv_nmos w=2u   l=0.6u ng=2  $ cell M1 gate
xd5m2  vdd rwwl vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ cell M2 gate
xd6m1  vss rwwl vss vss sg13_hv_nmos w=2u   l=0.6u ng=2  $ cell M1 gate
xd6m2  vdd rwwl vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ cell M2 gate

* ------------------------------------------------------------------------------
* Replica cells
* ------------------------------------------------------------------------------
* R1 is written 0 to 1 from rbl1 and R0 1 to 0 from rbl0. Their read taps are
* off, with rl on VSS.

xr1   rbl1 rwwl vss vdd vss r1q r1a r1b vdd vss bitcell
xr0   rbl0 rwwl vss vdd vss r0q r0a r0b vdd vss bitcell

* q loads, a copy of a data q
xr1trim r1q vss cap_cmim w=3.6u l=3.6u  $ 20 fF trim input
xcr1qa  r1q vss cap_cmim w=1.8u l=1.8u  $ 15 fF q wire estimate less 5.7 fF drawn, two units
xcr1qb  r1q vss cap_cmim w=1.8u l=1.8u  $ q wire estimate top-up
xr0trim r0q vss cap_cmim w=3.6u l=3.6u  $ 20 fF trim input
xcr0qa  r0q vss cap_cmim w=1.8u l=1.8u  $ 15 fF q wire estimate less 5.5 fF drawn, two units
xcr0qb  r0q vss cap_cmim w=1.8u l=1.8u  $ q wire estimate top-up

* ------------------------------------------------------------------------------
* Clear devices
* ------------------------------------------------------------------------------
* Both are NMOS, so neither puts a p+ junction on a node A. R0 holds 0 while
* CLK is stopped high after a write, and a PMOS clear on its node A leaked it
* up to INV1's trip at ff_hot (doc/failures/replica_clear_junction.rst).

xclr1 r1a clear  vss vss sg13_hv_nmos w=0.6u l=0.6u  $ twice M2's strength, R1 to 0
xclr0 r0b clear  vss vss sg13_hv_nmos w=0.6u l=0.6u  $ beats INV1's 0.3 um PMOS on node b, R0 to 1

* ------------------------------------------------------------------------------
* Replica bitlines
* ------------------------------------------------------------------------------
* 20 fF wire and the M1 drains of the other 15 cells of a column, each
* dummy with its gate and source on VSS like a cell that stores 0.

xcrbl1a rbl1 vss cap_cmim w=1.8u l=1.8u  $ 20 fF bitline wire estimate less 15.7 fF drawn, one unit
xcrbl0a rbl0 vss cap_cmim w=1.8u l=1.8u  $ 20 fF bitline wire estimate less 14.2 fF drawn, one unit

xb1d0  rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb1d1  rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb1d2  rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb1d3  rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb1d4  rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb1d5  rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb1d6  rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb1d7  rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb1d8  rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb1d9  rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb1d10 rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb1d11 rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb1d12 rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb1d13 rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb1d14 rbl1 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain

xb0d0  rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb0d1  rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb0d2  rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb0d3  rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb0d4  rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb0d5  rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb0d6  rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb0d7  rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb0d8  rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb0d9  rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb0d10 rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb0d11 rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb0d12 rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb0d13 rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain
xb0d14 rbl0 vss vss vss sg13_hv_nmos w=2u l=0.6u ng=2  $ cell M1 drain

.ends replica_column
