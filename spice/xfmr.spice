* Output transformer at 900 MHz: centre-tapped primary on P and N, secondary from
* SEC to VSS, k 0.8, primary Q 8, secondary Q 12, 50 ohm load outside on SEC.
* Primary to secondary is 2.0 : 1 in turns, which presents 203 ohm across P and N.
* The impedance level is 0.6 of the first cut's (3.78 nH a half), because the
* oscillator pair, its coupling MIMs and the drawn core's wiring add about 1.2 pF to
* each drain. The values are the defaults that benches/fixture.spice passes, picked
* by make xfmr-sweep.

.subckt xfmr P N CT SEC VSS lhalf=3.7806n rhalf=4.0692 lbypass=9.6n lsec=2.8354n rsec=1.3362 cside=41.0
.param khalf=0.5 kps=0.6928 lfeed=15n

* PRIMARY HALVES
* Each half's loss resistor is bypassed by lbypass, so the supply current sees no
* DC drop. A plain series wL/Q would drop 0.25 V of the supply at 35 mA, which the
* winding's real DC resistance does not. rhalf is set so that the whole primary has
* Q 8 at 900 MHz with the bypass in place.
lp1 P p1 {lhalf}
rp1 p1 tap {rhalf}
lbp1 p1 tap {lbypass}
lp2 tap p2 {lhalf}
rp2 p2 N {rhalf}
lbp2 p2 N {lbypass}

* CENTRE TAP FEED
* The halves couple with khalf, so the drains' common mode sees only each half's
* leakage, lhalf (1 - khalf), in series with twice lfeed. lfeed stands for the feed
* choke, with its decoupling at VDDPA. The even-mode path is then about 33 nH per
* drain, high impedance near 2 f0, and the drains are free to swing as half sines.
* CT is therefore tied straight to VDDPA.
lcenter CT tap {lfeed}

* SECONDARY
* Each half couples to the secondary with kps, which gives k 0.8 between the whole
* primary and the secondary. The kit MIM is set below the secondary's resonance
* (3.4 pF against 11 pF), so the primary takes about 2.2 pF across P and N. This
* leaves room for the drains' capacitance and the trim. It costs 8.2 points of
* passive efficiency (69.3 % against the 77.5 % ceiling).
ls sx VSS {lsec}
rs SEC sx {rsec}
xcs SEC VSS sky130_fd_pr__cap_mim_m3_1 W={cside} L={cside} MF=1 m=1

k12 lp1 lp2 {khalf}
k1s lp1 ls {kps}
k2s lp2 ls {kps}
.ends xfmr
