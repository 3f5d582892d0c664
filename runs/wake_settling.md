# Wake bench: windows and time step

The runs are `signoff sim signoff/beckonlock.toml wake` on the schematic netlists.

## Core and bias before the redesign (main at f110848)

The first run used the bench as it stood, at the 5 ps step of the trim search, with 170 ns
after each rise of EN (682 ns in all, 391 s of CPU on a quiet machine). Its waveforms were
judged again with measure.wake_time over windows cut short after each rise, and with
measure.settling against the last eight periods of the 170 ns window:

| Enable at | Entry | Lock, 170 ns | Lock, 20 to 50 ns | Within 0.1 dB, 1 deg | Within 0.02 dB, 0.2 deg |
|---|---|---|---|---|---|
| 92 ns | 63 | 5.56 ns | 5.56 ns | 10.0 ns | 16.7 ns |
| 302 ns | 31 | 6.67 ns | 6.67 ns | 28.9 ns | 50.0 ns |
| 512 ns | 0 | 5.56 ns | 5.56 ns | not judged | not judged |

The last wake's fine settling was not judged, because its window ends with the run. The lock
figure is the same for every window from 20 ns. After the lock, the output of entry 31 still
moves by more than 0.1 dB until 28.9 ns after the rise, far inside the 1 dB of the row.

A bench that kept EN high for 40 ns after each rise, so that the settled window of eight
periods started 31 ns after the rise (four times the longest lock of the last four-corner
record in the README, 7.8 ns at ss_cold), was then run. This second run, still a plain deck at 5 ps
(`runs/wake_tt_292ns.txt`, 292 ns, 172 s of wall time with other work on the machine), gives
the same figures: 5.556, 6.667 and 5.556 ns.

A third run of that bench at a 10 ps step (`runs/wake_tt_10ps.txt`, 106 s of CPU)
gives the same three figures again, so the bench runs at 10 ps.


## Redesigned core and bias (main at c6d2ba7)

The shortened bench failed on the redesigned netlists: the output still moved in the settled
window 40 ns after the first enable. Two runs at 10 ps kept EN high for 400 ns after each rise
(1372 ns in all), at tt (`runs/wake_tt_redesign_400ns.txt`, 561 s of CPU) and at ss_cold
(`runs/wake_ss_cold_redesign_400ns.txt`, 509 s). Their waveforms were judged again over windows
cut short after each rise:

| Corner | Entry | 130 ns | 170 ns | 200 ns | 250 ns | 300 ns | 350 ns | 400 ns |
|---|---|---|---|---|---|---|---|---|
| tt | 63 | 66.7 | 73.3 | 75.6 | 77.8 | 77.8 | 78.9 | 78.9 |
| tt | 31 | 70.0 | 72.2 | 72.2 | 73.3 | 73.3 | 73.3 | 73.3 |
| tt | 0 | 57.8 | 57.8 | 57.8 | 57.8 | 57.8 | 57.8 | 57.8 |
| ss_cold | 63 | 68.9 | 81.1 | 88.9 | 96.7 | 98.9 | 100.0 | 100.0 |
| ss_cold | 31 | 82.2 | 106.7 | 104.4 | 100.0 | 98.9 | 97.8 | 97.8 |
| ss_cold | 0 | 65.6 | 65.6 | 65.6 | 65.6 | 65.6 | 65.6 | 65.6 |

The lock times are in ns. The output creeps for a few hundred nanoseconds after the lock, so a
short window takes a value that is not yet settled, and at entries 63 and 31 the figure moves
until the window is about 350 ns long. At entry 0 it holds from 130 ns. The row is met (100 ns
at ss_cold against 150 ns), but the bench needs EN high for 350 ns after the first two rises
and 170 ns after the third. The three enables therefore run as three ngspice processes, of
442, 442 and 262 ns.

The bench in that form ran at tt on the same netlists (`runs/wake_tt_redesign_10ps.txt`, 622 s
of CPU with two processes at a time on a loaded machine). Entries 63 and 31 gave the figures of
the 400 ns run (78.9 and 73.3 ns). Entry 0 gave 60.0 ns against 57.8 ns, because it now wakes
in its own process straight after the trim rather than after two other wakes.

## Redesigned driver as well (main at d1111e6)

The same bench at tt and ss_cold, one process at a time each, on the netlists after the
driver's enables moved to the drive's falling edge:

| Corner | Entry 63 | Entry 31 | Entry 0 | CPU |
|---|---|---|---|---|
| tt (`runs/wake_tt_10ps_d1111e6.txt`) | 80.0 ns | 74.4 ns | 57.8 ns | 975 s |
| ss_cold (`runs/wake_ss_cold_10ps_d1111e6.txt`) | 105.6 ns | 112.2 ns | 63.3 ns | 957 s |

The settled window of entries 63 and 31 still starts 3.0 times after the longest lock (112.2 ns
at ss_cold), but these netlists were not run with longer windows, so whether the figure has
stopped moving at 350 ns was not checked on them.

## Core wiring and retuned transformer (main at 241a7c1)

One more run at tt with two processes at a time (`runs/wake_tt_10ps_241a7c1.txt`) gives
85.6 ns at entry 63, 68.9 ns at entry 31 and 58.9 ns at entry 0.


## VOSCG's branch at four times its current (bias with MORPM 160/0.5, MOSCDH 36/0.5 in 4 fingers, MROSC 4/0.9 in 4 fingers)

Probing the slow creep of the previous section (`wake` part at tt, entry 31, with VOSCG,
VTAIL, VCASC, the tail node and both PO gates written out, on the netlists of the clean-clone
run) showed what moved: VTAIL and VCASC had settled 40 ns after EN rose, but VOSCG rose from
0.69 V at 41 ns to 1.52 V at 221 ns, with the phase of the output following it (5.0 deg at
61 ns, 0.5 deg at 161 ns). The PO gates sit on VOSCG through the gate resistors, so VOSCG
charges both coupling MIMs and both gates (about 5 pF with its own bypass) from a mirror of
about 80 uA (estimated from the 1:128 ratio of VTAIL's diode to the tail), and EN's clamp empties them at every power-down. (That probe was the part's deck
run by hand with ngspice, without the `set ngbehavior=hsa` that signoff puts in each run's
.spiceinit, so its voltages are indicative only; the runs below are signoff's.) The branch was scaled by four
(mirror, replica and triode lift together, so the replica's current density and lift stay as
they were; postart at tt 1.4975 V against 1.5005 V before).

The bench was then run at all four corners with 350 ns after the first two enables and 170 ns
after the third (schematic netlists, four configurations' runs side by side on eight cores), and
its waveforms judged again over windows cut short after each rise (lock times in ns):

| Corner | Entry | 100 ns | 130 ns | 150 ns | 170 ns | 200 ns | 250 ns | 300 ns | 350 ns |
|---|---|---|---|---|---|---|---|---|---|
| tt | 63 | 36.7 | 37.8 | 37.8 | 37.8 | 37.8 | 37.8 | 37.8 | 37.8 |
| tt | 31 | 41.1 | 41.1 | 41.1 | 41.1 | 41.1 | 41.1 | 41.1 | 41.1 |
| tt | 0 | 31.1 | 31.1 | 31.1 | 31.1 | | | | |
| ss_cold | 63 | 38.9 | 40.0 | 41.1 | 41.1 | 41.1 | 41.1 | 41.1 | 41.1 |
| ss_cold | 31 | 34.4 | 34.4 | 34.4 | 34.4 | 34.4 | 34.4 | 34.4 | 34.4 |
| ss_cold | 0 | 32.2 | 32.2 | 32.2 | 32.2 | | | | |
| ss_hot | 63 | 38.9 | 41.1 | 42.2 | 42.2 | 42.2 | 42.2 | 42.2 | 42.2 |
| ss_hot | 31 | 32.2 | 33.3 | 33.3 | 34.4 | 34.4 | 34.4 | 34.4 | 34.4 |
| ss_hot | 0 | 31.1 | 31.1 | 31.1 | 31.1 | | | | |
| ff_hot | 63 | 35.6 | 35.6 | 35.6 | 35.6 | 35.6 | 35.6 | 35.6 | 35.6 |
| ff_hot | 31 | 41.1 | 41.1 | 41.1 | 41.1 | 41.1 | 41.1 | 41.1 | 41.1 |
| ff_hot | 0 | 31.1 | 31.1 | 31.1 | 31.1 | | | | |

The figure no longer moves after 170 ns at entries 63 and 31, and after 100 ns at entry 0. The
longest lock fell from 73.3 ns (ss_hot, clean-clone run) to 42.2 ns. The bench now keeps EN
high for 200, 200 and 130 ns after the three rises (292, 292 and 222 ns a process). The 350 ns
processes took 336 to 452 s of CPU each with about twelve processes on the eight cores.

## Wake from a settled power-down (main at 8b1efbe, tt)

The bench's EN is low for only 40 ns (52 to 92 ns). In the top process of
`signoff sim signoff/beckonlock.toml wake --corner tt` (extracted core, driver and bias from
their schematics), VCASC has fallen from 1.64 to 0.49 V and VOSCG from about 1.5 to 0.34 V when EN
rises, and VTAIL is at VSS. The bias's operating point with EN low (`runs/bias_op.sp` with EN
at VSS, tt) puts all three at VSS.

The top and middle processes' decks were then run by hand with EN rising at 292 ns instead
(240 ns low, the same 2.9 ns before a decoder clock edge, 200 ns judged after it; 186 and 181 s
of CPU). VCASC and VOSCG are within 12 mV of VSS by 150 ns and at VSS when EN rises:

| Entry | Lock after 40 ns low (the bench) | Lock after 240 ns low |
|---|---|---|
| 63 | 38.9 ns | 51.1 ns |
| 31 | 44.4 ns | 60.0 ns |

Entry 0 and the other corners were not run from a settled power-down. The bench and its row
stay as they are; the README and the datasheet say which power-down their figures follow.
