* Output transformer at 900 MHz: centre-tapped primary on P and N, secondary from
* SEC to VSS, k 0.8, primary Q 8, secondary Q 12, 50 ohm load outside on SEC.
* Primary to secondary is 2.2 : 1 in turns, which presents 250 ohm across P and N.

.subckt xfmr P N CT SEC VSS
.param lhalf=6.301n rhalf=6.782 lbypass=16n khalf=0.5 kps=0.6928
.param lsec=4.0614n rsec=1.9139 lfeed=15n cside=41.0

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
* (3.4 pF against 5.4 pF), so the primary takes 1.14 pF across P and N instead of
* 0.64 pF. This leaves room for the switch array's drain capacitance and the trim.
* It also moves the resonance of the leakage inductance with that capacitance away
* from 3 f0, where it flattened the half sines. It costs 2.5 points of passive
* efficiency (75.0 % against the 77.5 % ceiling).
ls sx VSS {lsec}
rs SEC sx {rsec}
xcs SEC VSS sky130_fd_pr__cap_mim_m3_1 W={cside} L={cside} MF=1 m=1

k12 lp1 lp2 {khalf}
k1s lp1 ls {kps}
k2s lp2 ls {kps}
.ends xfmr
