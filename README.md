# beckonlock

beckonlock is a 900 MHz injection-locked switching power amplifier on SKY130 for the
transmitter of a duty-cycled low-power radio. It delivers about 15 dBm into 50 ohm from a
fixed 1.8 V supply and steps its output with a 6-bit amplitude request, so the radio can send
64-QAM in polar form (phase on the drive, amplitude on the request) without a supply modulator.

A binary-weighted inverse class-D switch array (A5..A0) strongly injection-locks a
cross-coupled power oscillator whose tail is set by A7..A6. The oscillator starts on its own
(a 480 um thick pair in an isolated p-well on its tail node, four thick tail units switched at
their gates), and its gate bias comes from a replica device at full-tail density, so the tail
sets its current. The decoder's table keeps the array's current at least equal to the tail's at
every entry (K >= 1), so both parts scale with the code and the oscillator follows the drive. A
static 3-bit trim centres the tank. The core is drawn (`make core-layout`).

```
 REQ[5:0] CLK RST_N EN
      |
 +----v-----+ A[5:0]      +-----------+ GP/GN[5:0] +--------------------------+ DRN_P  +---------------+
 | amp_ctrl |------------>|    drv    |----------->|         pa_core          |--------|     xfmr      |-- RFOUT
 |SV,d_cosim| T[3:0]  +-->| chain+AND |            | switch array + cascodes  | DRN_N  | k 0.8, Qp 8,  |   50 ohm
 +----------+---------|-+ +-----------+            | PO pair, MIM dividers    |--------| Qs 12, tuned  |
 RFIN_P/N ---------------^  EN on first stage      | 4-unit tail, trim MIM    |        | secondary, CT |
 IREF, EN --> +------+      and every segment      |      (drawn core)        |        +-------+-------+
              | bias |-- VCASC VTAIL VOSCG ------->+--------------------------+ TRIM[2:0]      VDDPA
              +------+
```

## Results

The figures below come from one `.ci/run` on a clean clone on this machine (both `signoff
run`s, as `make test` starts them). Every schematic figure is from the xschem netlists with the
kit's junction areas, the drawn core's port wiring from its extraction added in
`spice/pa_top.spice` and the decoder in the loop through d_cosim. The extracted column is the
`top` bench around the extracted core in `signoff/core.toml`, at the worst of the four corners
(15.94 dBm and 52.4 % at tt). signoff still files those two rows as schematic, because the
driver and the bias are not drawn, and they stand open for that in `signoff/pending`. The
envelope model is not built.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Extracted, worst | Bench |
|---|---|---|---|---|---|---|---|
| pout_top, pout_typ | >= 12 dBm; 14 to 16 dBm at tt | 15.72 dBm | 14.36 dBm | 13.55 dBm | 16.66 dBm | 13.86 dBm (ss_hot) | `top` |
| de_top (stretch 45 % at tt) | >= 30 % | 48.6 % | 46.8 % | 42.3 % | 48.0 % | 45.6 % (ss_hot) | `top` |
| po_start | >= 0.5 V | 1.50 V | 0.76 V | 0.73 V | 2.09 V | | `postart` |
| range | >= 20 dB | 33.6 dB | 34.8 dB | 35.3 dB | 33.0 dB | | `steps` |
| function (bad entries) | 0 | 0 | 1 (missed) | 0 | 0 | | `steps` |
| wake (longest of entries 63, 31, 0) | <= 150 ns | 61.1 ns | 54.4 ns | 73.3 ns | 60.0 ns | | `wake` |
| drive_power | <= 20 mW | 11.48 mW | | | | | `drive` |
| powerdown | <= 10 uA | | | | 0.46 uA | | `pdown` |
| stress, stress_steps, stress_trim | >= 0 V | | | | -0.061 V (missed) | | `stress*` |

Notes on these figures:

- drive_power and powerdown count the driver, the bias and the IREF pin. The decoder runs in
  d_cosim and draws no supply current there, so it is not counted yet.
- The stress rows are missed by the driver's ordinary gate edges at 1.98 V (segment 5 hold),
  which pass the thin rating by 0.061 V on a 50 ps average. EN and the segment enables are
  sampled on the drive's own edge, so EN switching no longer sets the figure. The attempts are
  recorded in `runs/stress_attempts.md`.
- The function row is missed at ss_cold by entry 54, the first entry with the tail on. The
  table was picked from block runs at all four corners and four mismatch samples
  (`runs/make_table.txt`, `runs/table.csv`) before the cascode bias's current was raised, and
  was not picked again on that bias.
- The power oscillator starts on its own at every corner (`postart`, code 0, full tail) and
  at seven crossed corners (`runs/crossed_corners.md`, `make crossed`). Its loop gain at the
  balanced point is 2.2 at ss_cold (gm 28.7 mS, 0.67 of the opposite drain on each gate,
  234 ohm across the drains at the time of that run).
- The transformer was swept at tt (`make xfmr-sweep`, `runs/xfmr_sweep.txt`): 0.6 of the first
  impedance level (3.78 nH a primary half), 2.0:1 and a 41 um secondary MIM, which present
  203 ohm across the drains at 69.3 % passive efficiency.

## Curves

The drains at the top entry are the ICD's half sines, peaking at 4.64 V at tt (schematic,
`top` at tt during design, before the cascode bias's current was raised; `make plots` redraws it):

![Drains at the top entry](doc/drains_top.png)

The drawn core, 0.058 mm^2: the two switch arrays in a common-centroid interleave mirrored about
the axis, the oscillator pair in its isolated p-well on the axis with the tail units and their
gate switches below, and the MIM and trim row above (`make core-layout`, drawn by
`scripts/core_layout_png.py`):

![The drawn core](doc/core_layout.png)

`make typ` was not run on this design. `runs/typ_tt.txt` and `doc/typ_entries.png` are the
first cut's and stand open in `signoff/pending`.

## Use

Two commands cover the work:

```
make typ     # all 64 entries at tt: output power, drain efficiency and phase
make test    # netlists, decoder, core layout, pytest, then signoff run on both configurations
```

The schematics in `xschem/` are the sources of the three leaf blocks, with the reason for
each size written beside its device. `make core-layout` draws the core with Magic
(`layout/pa_core.tcl`), and `make pex` runs `top` at tt around the extracted core.
`make table CORNERS="tt ss_cold ss_hot ff_hot"` sweeps every code at tt, checks the picked
entries at the other corners and at four mismatch samples, and writes `rtl/amp_table.svh` and
the steps bench's entries. `make wake` prints the time to lock, `make crossed` runs the short
benches at the crossed corners, and `make xfmr-sweep` sweeps the transformer.

The project needs `signoff`, the sign-off command installed on this kind of machine, besides
ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`.
Only a run whose last line reads SIGNOFF PASS is signed off. Until then a run ends SIGNOFF
OPEN, with every open item listed in `signoff/pending`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RFIN_P, RFIN_N | in | complementary 0-to-VDDD drive at 900 MHz; phase rides on it |
| REQ5..REQ0 | in | amplitude request, loaded on the rising edge of CLK |
| CLK | in | decoder clock, 100 MHz |
| RST_N | in | decoder reset, active low |
| EN | in | enable; low is power-down |
| TRIM2..TRIM0 | in | static tank trim, 1.8 % of f0 a step |
| IREF | in | 100 uA reference current into the pin |
| DRN_P, DRN_N | out | drains, to the transformer's primary |
| VDDPA | supply | PA supply, fed to the transformer's centre tap |
| VDDD | supply | driver, decoder and bias supply |
| VSS | ground | |

Conditions of use:

- The drive must run whenever EN is high. A stopped drive leaves one side's switches on across
  half the primary (about 100 mA).
- IREF may stay on in power-down. The bias then blocks the pin, which rises to the source's
  compliance limit, and the next enable starts from there. The pin sits at about 0.8 V when
  enabled, so the source needs about 1 V of compliance below VDDD at 1.62 V.
- The trim is static. Each bench searches it first, at the top entry, in three steps. Its
  three bits span the tank at the four signed-off corners, but not the capacitor corners
  crossed with the opposite process (`runs/crossed_corners.md`).

## Benches and CPU time

Each bench is a plain ngspice deck in `benches/`, or a command that runs such decks in parts
(`steps`, `wake`), run by `signoff` at its row's corners with the blocks as listed cells. The
measurement scripts in `scripts/` read the waveform files that the decks write. Every
transistor bench searches the trim first, inside its own transient.

| Bench | Simulated | Wall time for one corner | Corners |
|---|---|---|---|
| `top`, `drive` | 75 ns at 5 ps | 84 to 103 s; `drive` 241 s | 4, and 1 |
| `postart` | 40 ns | 51 to 73 s | 4 |
| `steps` | two parts of about 300 ns at 10 ps | 728 to 1176 s a part, parts side by side | 4 |
| `wake` | three processes of 262 to 442 ns at 10 ps | 456 to 1189 s a process, side by side | 4 |
| `pdown` | 60 ns | 127 s | 1 |
| `stress`, `stress_steps`, `stress_trim` | 150, 112 and 92 ns | 242, 182 and 138 s | 1 |
| `top` on the extracted core (`signoff/core.toml`) | 75 ns | 637 to 1187 s | 4 |

The times are wall times of single-threaded ngspice runs in that `.ci/run`, where the command
benches' parts took the machine to about 16 processes on eight cores, so each run's CPU time is
about half its wall time. The beckonlock run's spec group took 1724 s, and the processes add up
to about 155 core-minutes; the core's configuration adds about 45. That is about 200
core-minutes, and the whole `.ci/run` took 31.5 minutes on eight cores, over the 30 minutes planned
(ci_cpu in `signoff/pending`).
