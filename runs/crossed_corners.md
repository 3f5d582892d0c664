# Crossed corners

Each crossing ran `postart`, `top` and `pdown` once, outside CI, through `make crossed`
(benches/crossed.toml), on the schematic core with its extracted port wiring in pa_top. The
limits are the specification's (po_start 0.5 V, pout_top 12 dBm, de_top 30 %, powerdown 10 uA).

| Crossing | Process | VDD | Temp | R and C |
|---|---|---|---|---|
| ff_low_hot | ff | 1.62 V | 85 C | typical |
| ff_low_cold | ff | 1.62 V | -40 C | typical |
| ss_high_cold | ss | 1.98 V | -40 C | typical |
| ss_rclow_hot | ss | 1.62 V | 85 C | low |
| ff_rchigh_cold | ff | 1.98 V | -40 C | high |
| sf_low_cold | sf | 1.62 V | -40 C | typical |
| fs_high_hot | fs | 1.98 V | 85 C | typical |

## Final run

| Crossing | po_start swing | f free | Tail spare | pout_top | de_top | Trim code, last error | Power-down |
|---|---|---|---|---|---|---|---|
| ff_low_hot | 0.948 V | 1054 MHz | 0.245 V | 13.98 dBm | 44.0 % | 101, -0.5 deg | 0.687 uA |
| ff_low_cold | 1.036 V | 1067 MHz | 0.171 V | 14.66 dBm | 48.9 % | 100, -1.4 deg | 0.00 uA |
| ss_high_cold | 1.734 V | 1073 MHz | 0.293 V | 16.83 dBm | 50.5 % | 010, -1.2 deg | 0.003 uA |
| ss_rclow_hot | 0.507 V | 1086 MHz | 0.151 V | 12.22 dBm | 33.4 % | 111, +14.5 deg | 0.025 uA |
| ff_rchigh_cold | 2.300 V | 1020 MHz | 0.317 V | 17.22 dBm | 53.8 % | 000, -3.7 deg | 0.000 uA |
| sf_low_cold | 0.861 V | 1073 MHz | 0.165 V | 14.22 dBm | 44.7 % | 100, -1.7 deg | 0.00 uA |
| fs_high_hot | 1.383 V | 1053 MHz | 0.311 V | 16.02 dBm | 45.6 % | 100, -3.5 deg | 0.237 uA |

Every row is met at every crossing. Two crossings take the trim to the end of its range, and
their last phase error is the tank's detuning that it leaves:

- ss with resistors and capacitors low at 85 C: the search ends at 111 with the tank still
  about 7 % high, and pout_top keeps only 0.22 dB of margin.
- ff with resistors and capacitors high at -40 C: the search ends at 000 with 3.7 deg left.

In this earlier run on the schematic core, the trim's 3 bits of 1.8 % spanned the MIM spread
at the four signed-off corners (codes 100, 100, 110 and 100 at tt, ss_cold, ss_hot and ff_hot),
but not the capacitor corners crossed with the opposite process. On the drawn core the search
ends at 111 at ff_hot as well (README). Both stand open as trim_range in signoff/pending.

## What failed on the way

The first run of the crossings, on the design before the two fixes below, gave:

| Crossing | Failure | Cause | Fix |
|---|---|---|---|
| ff_rchigh_cold | po_start 0 V: the pair did not start after the kick | the gate resistors RGP and RGN had been lost from the schematic, so the gates floated, the operating point failed and the transient started from a state ngspice made up | the resistors were restored, and `postart` refuses a run whose operating point failed |
| ss_rclow_hot | po_start 0.43 V, tail units at their Vdsat | the replica's source was lifted by a poly resistor, whose drop fell with both the replica current and the sheet resistance | a triode nfet does the lift |

Both crossings were run again after the fixes and pass (table above). No crossing is kept as a
row of the project's configuration, because none misses a row now. The trim's end of range at
the capacitor crossings is listed instead.
