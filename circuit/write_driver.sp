* ==============================================================================
* write_driver.sp    bitline driver, data while enabled, else VSS
* ==============================================================================

.subckt write_driver d blen bl vdd vss

* gate
xgn1  g   blen gs  vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack, BLEN arrives last
xgn2  gs  d    vss vss sg13_hv_nmos w=0.6u l=0.6u  $ two-stack
xgp1  g   blen vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ releases the bitline, not timed
xgp2  g   d    vdd vdd sg13_hv_pmos w=0.3u l=0.5u  $ not timed

* driver
xdn   bl  g    vss vss sg13_hv_nmos w=0.6u l=0.6u  $ returns the bitline to VSS, not timed
xdp   bl  g    vdd vdd sg13_hv_pmos w=2u   l=0.5u  $ 20 fF plus 16 M1 drains, WLEN waits for the replica bitline

.ends write_driver
