# Wake bench at tt: windows and time step

The runs are `signoff sim signoff/beckonlock.toml wake --corner tt` on the schematic netlists.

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

The bench now keeps EN high for 40 ns after each rise, so the settled window of eight periods
starts 31 ns after the rise, four times the longest lock of the last four-corner record in the
README (7.8 ns at ss_cold). The second run, still a plain deck at 5 ps
(`runs/wake_tt_292ns.txt`, 292 ns, 172 s of wall time with other work on the machine), gives
the same figures: 5.556, 6.667 and 5.556 ns.

A third run of the shortened bench at a 10 ps step (`runs/wake_tt_10ps.txt`, 106 s of CPU)
gives the same three figures again, so the bench runs at 10 ps.
