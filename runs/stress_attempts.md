# Stress row: recorded attempts

Each attempt is one `signoff sim signoff/beckonlock.toml stress --corner ff_hot` run on the
schematic (ff, 1.98 V, 85 C), after the change named. The figure is v_margin_v, the smallest
margin of any device voltage to its rating; thin devices are judged on a 50 ps moving average.

| Attempt | Change | v_margin_v | Worst device |
|---|---|---|---|
| 0 | first cut | -0.403 V | bias VCASC clamp (thin), drain to bulk: VCASC rides up to 2.38 V with the drains' even mode when EN falls |
| 1 | VCASC pass switch and clamp made g5v0d10v5 | -0.280 V | driver segment NAND, top nfet drain to source: the stack's middle node floats to -0.28 V when EN falls |
| 2 | middle nodes of the first stage and the segment NANDs held by a device gated from EN; 0.45 pF on the bias's VOSCG mirror gate | -0.287 V | segment NAND of an unused segment (A low) in operation: its middle node still floats |
| 3 | segment NAND holds gated by the segment's own disable | -0.130 V | first-stage NAND as EN falls; reading the waveforms showed that the hold then fights the running input whenever the input device is on |
| 4 | enable devices moved next to the outputs and the running inputs to the rail end, so a hold never meets an on input device (the generator ran without the driver's size table here) | -0.241 V | driver's ENB node, kicked by the stack outputs through the enable devices |
| 5 | driver's size table restored, stronger EN, ENB and segment-enable drivers | -0.325 V | first-stage NOR middle node, pushed to 2.32 V when EN falls as RFIN_N rises; its 0.42 um hold is too slow |
| 6 | holds widened (2 um nfet, 4 um pfet) | -0.115 V | first-stage NOR hold pfet, drain to gate: the middle node still reaches about 2.1 V for a few tens of picoseconds when EN falls as RFIN_N rises |

The row stays open at -0.115 V. The remaining overshoots all come from the driver's first
stage and enable nets at the instant EN switches while the drive runs. A next attempt would
retime EN inside the driver (a synchronous park on the drive's own edge) rather than add
holds.
