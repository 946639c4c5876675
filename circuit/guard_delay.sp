* ==============================================================================
* guard_delay.sp    starved guard delay with rppd bias
* ==============================================================================

.subckt guard_delay done wlen run dly0 dly1 dly2 wl_end vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* The rppd string is split at the enable switch, two thirds of the way down.
* At rest the upper part floats up to VDD and the lower part sits at VSS,
* which is close to the charge the string holds when running, so the foot
* current is within 2% about 2 ns after run rises. A string switched at
* either end takes 5 ns or more to settle, because of its own distributed
* capacitance (about 40 fF).

xinvrunp runb  run   vdd   vdd  sg13_hv_pmos w=0.5u l=0.5u  $ enable inverter, one gate load
xinvrunn runb  run   vss   vss  sg13_hv_nmos w=0.3u l=0.6u  $ enable inverter
xrtop    vdd   rmidt vss   rppd w=0.5u       l=340u         $ upper 2/3 of 270 kohm for 8.5 uA at tt, as 20 bars of 17 um
xenable  rmidt run   rmidb vss  sg13_hv_nmos w=1u   l=0.6u  $ enable switch near mid-rail, low ron
xrbot    rmidb vbn   vss   rppd w=0.5u       l=175u         $ lower 1/3, balances rest charge, as 10 bars of 17.5 um
xdiode   vbn   vbn   vss   vss  sg13_hv_nmos w=0.3u l=1u    $ reference, 0.3 of a foot finger, so the foot mirrors 27x
xbiasoff vbn   runb  vss   vss  sg13_hv_nmos w=0.3u l=0.6u  $ holds vbn at VSS while run is low

* ------------------------------------------------------------------------------
* Starved stage
* ------------------------------------------------------------------------------
* Only the fall of x is starved. The foot's source stays on VSS, so done
* rising does not kick vbn. done's device is small, since the charge that x
* shares with s on its way in shortens the delay. wlen is left out of the
* pull-down: its pull-up overrides the foot for the few gate delays that
* done outlasts WLEN, and wl_end is gated by wlen in any case.

xpulldone x done vdd vdd sg13_hv_pmos w=0.5u l=0.5u       $ unstarved return, small x load
xpullwlen x wlen vdd vdd sg13_hv_pmos w=1u   l=0.5u       $ unstarved return, 3x the foot current
xstackd   x done s   vss sg13_hv_nmos w=0.8u l=0.6u       $ small, little charge shared with s
xfoot     s vbn  vss vss sg13_hv_nmos w=8u   l=1u   ng=8  $ 27x mirror of the diode, code 0 under 1 ns at fs_hot with its wiring
xfootoff  s runb vss vss sg13_hv_nmos w=0.3u l=0.6u       $ ties s while the bias is off

* ------------------------------------------------------------------------------
* Code capacitors
* ------------------------------------------------------------------------------
* Transmission gates keep each capacitor on x over the whole swing from VDD
* to the trip point at 2.7 V. A deselected capacitor is held at VSS.

xdlyb0p dlyb0 dly0 vdd vdd sg13_hv_pmos w=0.5u l=0.5u  $ code inverter
xdlyb0n dlyb0 dly0 vss vss sg13_hv_nmos w=0.3u l=0.6u  $ code inverter
xdlyb1p dlyb1 dly1 vdd vdd sg13_hv_pmos w=0.5u l=0.5u  $ code inverter
xdlyb1n dlyb1 dly1 vss vss sg13_hv_nmos w=0.3u l=0.6u  $ code inverter
xdlyb2p dlyb2 dly2 vdd vdd sg13_hv_pmos w=0.5u l=0.5u  $ code inverter
xdlyb2n dlyb2 dly2 vss vss sg13_hv_nmos w=0.3u l=0.6u  $ code inverter

xsw0n x dly0  c0 vss sg13_hv_nmos w=0.3u l=0.6u  $ switch scaled to its capacitor
xsw0p x dlyb0 c0 vdd sg13_hv_pmos w=0.3u l=0.5u  $ switch scaled to its capacitor
xsw1n x dly1  c1 vss sg13_hv_nmos w=0.5u l=0.6u  $ switch scaled to its capacitor
xsw1p x dlyb1 c1 vdd sg13_hv_pmos w=0.5u l=0.5u  $ switch scaled to its capacitor
xsw2n x dly2  c2 vss sg13_hv_nmos w=1u   l=0.6u  $ switch scaled to its capacitor
xsw2p x dlyb2 c2 vdd sg13_hv_pmos w=1u   l=0.5u  $ switch scaled to its capacitor

xtie0 c0 dlyb0 vss vss sg13_hv_nmos w=0.3u l=0.6u  $ minimum, holds a deselected capacitor
xtie1 c1 dlyb1 vss vss sg13_hv_nmos w=0.3u l=0.6u  $ minimum, holds a deselected capacitor
xtie2 c2 dlyb2 vss vss sg13_hv_nmos w=0.3u l=0.6u  $ minimum, holds a deselected capacitor

xcap0a c0 vss cap_cmim w=1.8u l=1.8u  $ 1 LSB, one 5 fF unit, about 0.25 ns at tt
xcap1a c1 vss cap_cmim w=1.8u l=1.8u  $ 2 LSB, two units
xcap1b c1 vss cap_cmim w=1.8u l=1.8u  $ 2 LSB, two units
xcap2a c2 vss cap_cmim w=1.8u l=1.8u  $ 4 LSB, four units
xcap2b c2 vss cap_cmim w=1.8u l=1.8u  $ 4 LSB, four units
xcap2c c2 vss cap_cmim w=1.8u l=1.8u  $ 4 LSB, four units
xcap2d c2 vss cap_cmim w=1.8u l=1.8u  $ 4 LSB, four units

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

xdlyp  delayed x       vdd vdd sg13_hv_pmos w=1u   l=0.5u  $ mid-rail trip on the slow ramp of x
xdlyn  delayed x       vss vss sg13_hv_nmos w=0.3u l=0.6u  $ mid-rail trip on the slow ramp of x
xendp1 endb    delayed vdd vdd sg13_hv_pmos w=0.5u l=0.5u  $ NAND2, wl_end gated by wlen
xendp2 endb    wlen    vdd vdd sg13_hv_pmos w=0.5u l=0.5u  $ wl_end gated by wlen
xendn1 endb    delayed e1  vss sg13_hv_nmos w=0.6u l=0.6u  $ wl_end gated by wlen
xendn2 e1      wlen    vss vss sg13_hv_nmos w=0.6u l=0.6u  $ wl_end gated by wlen
xoutp  wl_end  endb    vdd vdd sg13_hv_pmos w=1u   l=0.5u  $ drives the end latch in control
xoutn  wl_end  endb    vss vss sg13_hv_nmos w=0.5u l=0.6u  $ drives the end latch in control

.ends guard_delay
