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
static 3-bit trim centres the tank. The core is drawn (`make core-layout`), and every row is
judged on its extraction.

```
 REQ[5:0] CLK RST_N EN
      |
 +----v-----+ A[5:0]      +-----------+ GP/GN[5:0] +--------------------------+ DRN_P  +---------------+
 | amp_ctrl |------------>|    drv    |----------->|         pa_core          |--------|     xfmr      |-- RFOUT
 |SV,d_cosim| T[3:0]  +-->| chain+AND |            | switch array + cascodes  | DRN_N  | k 0.8, Qp 8,  |   50 ohm
 +----------+---------|-+ +-----------+            | PO pair, MIM dividers    |--------| Qs 12, tuned  |
 RFIN_P/N ---------------^  EN sampled on the      | 4-unit tail, trim MIM    |        | secondary, CT |
 IREF, EN --> +------+      drive's edge           |      (drawn core)        |        +-------+-------+
              | bias |-- VCASC VTAIL VOSCG ------->+--------------------------+ TRIM[2:0]      VDDPA
              +------+
```

## Results

The figures below come from one `.ci/run` on a clean clone of commit 040c67e on this machine
(both `signoff run`s, as `make test` starts them; 27.0 minutes on eight cores). Every figure
is from the drawn core's extraction (`signoff extract`, its parallel fingers merged into
multi-finger devices by `scripts/merge_fingers.py`, every capacitance kept), with the driver and
the bias from their schematics with the kit's junction areas and the decoder in the loop through
d_cosim. The rows drive_power, powerdown and the decoder's flow rows come from later runs of
their benches alone (`signoff sim`), after the decoder went into `drive` and `pdown` as its
kit cells. `signoff/core.toml` runs the same `top` bench around the same extracted core for its
rows core_pout and core_de (13.89 dBm and 45.39 % at ss_hot), where it passes (SIGNOFF PASS).
The envelope model is not built.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| pout_top, pout_typ | >= 12 dBm; 14 to 16 dBm at tt | 15.95 dBm | 14.67 dBm | 13.89 dBm | 16.83 dBm | `top` |
| de_top (stretch 45 % at tt) | >= 30 % | 52.5 % | 50.7 % | 45.4 % | 49.7 % | `top` |
| po_start | >= 0.5 V | 1.51 V | 0.76 V | 0.72 V | 2.12 V | `postart` |
| range | >= 20 dB | 32.9 dB | 34.3 dB | 35.3 dB | 32.3 dB | `steps` |
| function (bad entries) | 0 | 0 | 0 | 0 | 0 | `steps` |
| wake (longest of entries 63, 31, 0) | <= 150 ns | 44.4 ns | 42.2 ns | 42.2 ns | 43.3 ns | `wake` |
| drive_power | <= 20 mW | 11.19 mW | | | | `drive` |
| powerdown | <= 10 uA | | | | 1.30 uA | `pdown` |
| flow_violations | 0 | 0 | | | | `flow` |
| flow_setup, flow_hold | >= 0 ns | 4.757 ns, 0.112 ns | | | | `flow` |
| stress | >= 0 V | | | | -0.063 V (missed) | `stress` |
| stress_steps, stress_trim | >= 0 V | | | | -0.078 V, -0.064 V (missed) | `stress_steps`, `stress_trim` |

Notes on these figures:

- drive_power and powerdown count the driver, the bias, the IREF pin and the decoder, which
  these two benches simulate as its 56 kit cells (synthesised by yosys, `make decoder`). The
  decoder draws 10.9 uA (19 uW) at tt with the top entry held and the clock running, and
  0.84 uA at ff_hot in power-down, where its clock gate holds the registers' clock low. Before,
  under d_cosim, the two figures were 11.17 mW and 0.46 uA. The other benches keep d_cosim.
- The decoder also goes through the stock OpenROAD flow for sky130hd (`flow/`, `make flow`, or
  the bench `flow` in its own run folder): a 10 ns clock, the slow (ss, 100 C, 1.60 V) and fast
  (ff, -40 C, 1.95 V) Liberty corners and 5 % derates, early and late. OpenSTA on the routed
  netlist and its extraction finds the worst setup-side slack in a recovery check from EN and
  the worst hold-side slack in a removal check from RST_N, both at the slow corner. The router
  leaves no violation and the antenna check none.
- The stress rows are missed by ordinary gate edges at 1.98 V, which pass the thin rating on a
  50 ps average: the driver's first stage (-0.063 V) and, during the entry steps, segment 0's
  gate net GN0, which reaches 2.06 V (-0.078 V). EN and the segment enables are sampled on the
  drive's own edge, so EN switching no longer sets the figure. The 41 attempts are recorded in
  `runs/stress_attempts.md`.
- The table was picked on this core from block runs at all four corners and four mismatch
  samples at tt (`make table`, `runs/make_table.txt`, `runs/table.csv`). The tail level rises at
  entries 42, 45 and 59. `steps` steps the table from the top down; a step up where the tail
  level rises settles more slowly (see `make typ` below).
- The power oscillator starts on its own at every corner (`postart`, code 0, full tail). At
  seven crossed corners it was shown on the schematic core before the VOSCG branch was widened
  (`runs/crossed_corners.md`, `make crossed`). Its loop gain at the balanced point is 2.2 at
  ss_cold (gm 28.7 mS, 0.67 of the opposite drain on each gate, 234 ohm across the drains at the
  time of that run).
- The wake figure fell from 73.3 ns to 42 to 44 ns when VOSCG's branch was made four times
  wider, so that it recharges the PO's coupling MIMs and gates quickly after each enable
  (`runs/wake_settling.md`).
- The transformer was swept at tt (`make xfmr-sweep`, `runs/xfmr_sweep.txt`): 0.6 of the first
  impedance level (3.78 nH a primary half), 2.0:1 and a 41 um secondary MIM, which present
  203 ohm across the drains at 69.3 % passive efficiency.

## Curves

The drains at the top entry are the ICD's half sines, peaking at 4.92 V at tt (extracted core,
`make plots` after the clean-clone run, `top` at tt):

![Drains at the top entry](doc/drains_top.png)

The wake at the top entry at tt (extracted core, `make wake-plot`, the top entry's part of a
`wake` run at tt). After 40 ns of power-down, EN rises and the output is within 1 dB and 5
degrees of its settled value after 37.8 ns. The lower panel shows VCASC, VTAIL and VOSCG, which
start from where the power-down left them. The longest of the three entries at tt is 44.4 ns
(entry 31).

![Wake at the top entry](doc/wake.png)

Output power, drain efficiency and phase of all 64 entries at tt (extracted core, `make typ`, `runs/typ_tt.txt`,
42 minutes of wall time beside the CI run). It counts up through the entries at 20 ns a slot
and reads each 9 ns after its load. At the three entries where the tail level rises (42, 45 and
59) the output has not yet settled there: the array shrinks at once, the new tail units'
current comes up over about 20 ns (their gates charge through small pass pfets and pull VTAIL
down; `doc/failures.md`), and the output dips by about 0.27 dB meanwhile, so those
entries read 0.01 to 0.15 dB below the entry before (`typ_tail_rise` in `signoff/pending`).
Stepped down, as `steps` does, every entry rises above the next lower one at all four corners.

![All entries at tt](doc/typ_entries.png)

The drawn core, 0.058 mm^2: the two switch arrays in a common-centroid interleave mirrored about
the axis, the oscillator pair in its isolated p-well on the axis with the tail units and their
gate switches below, and the MIM and trim row above (`make core-layout`, drawn by
`scripts/core_layout_png.py`):

![The drawn core](doc/core_layout.png)

## Use

Three commands cover the work:

```
make typ        # all 64 entries at tt: output power, drain efficiency and phase
make test       # netlists, decoder, core layout, pytest, then signoff run on both configurations
make datasheet  # doc/datasheet.md from the last signoff run's reports, signoff/pending and runs/
```

The schematics in `xschem/` are the sources of the three leaf blocks, with the reason for
each size written beside its device. `make core-layout` draws the core with Magic
(`layout/pa_core.tcl`), `make extracted` extracts it and merges its fingers
(`build/extracted/pa_core_merged.spice`, which both configurations simulate), and `make pex`
runs `top` at tt around it.
`make table CORNERS="tt ss_cold ss_hot ff_hot"` sweeps every code at tt, checks the picked
entries at the other corners and at four mismatch samples, and writes `rtl/amp_table.svh` and
the steps bench's entries. `make flow` runs the decoder through ORFS in `build/flow`, `make wake` prints the time to lock and `make wake-plot` draws
`doc/wake.png` from the same run. `make crossed` runs the short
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

| Bench | Simulated | Time for one corner | Corners |
|---|---|---|---|
| `top` | 75 ns at 5 ps | 161 to 186 s wall | 4 |
| `drive` | 75 ns at 5 ps, decoder as kit cells | 445 s of CPU (122 s under d_cosim) | 1 |
| `postart` | 40 ns | 87 to 96 s wall | 4 |
| `steps` | two parts of 455 and 495 ns at 10 ps, side by side | 540 to 750 s of CPU a part; 981 to 1272 s wall | 4 |
| `wake` | three processes of 292, 292 and 222 ns at 10 ps, side by side | 211 to 436 s of CPU a process; 406 to 793 s wall | 4 |
| `pdown` | 60 ns, decoder as kit cells | 343 s of CPU (86 s under d_cosim) | 1 |
| `flow` | ORFS and OpenSTA on two cores | 117 s wall, 124 s of CPU | 1 |
| `stress`, `stress_steps`, `stress_trim` | 150, 112 and 92 ns | 296, 182 and 153 s wall | 1 |
| `top` in `signoff/core.toml` | 75 ns at 5 ps | 184 to 282 s wall | 4 |

The wall times are those of single-threaded ngspice runs in that `.ci/run`, where the command
benches' parts took the machine to about 14 processes on eight cores (with `make typ` running
beside it), so a run's CPU time is about half its wall time; `steps` and `wake` print their
parts' CPU time. The beckonlock run's spec group took 1552 s and the core's 487 s. The whole
`.ci/run` took 27.0 minutes on eight cores and 183 core-minutes (user and system time of the
run's processes), within the 30 minutes and about 200 core-minutes planned; on a two-core
machine that is about 95 minutes. A second clean-clone run, of 23af314 with nothing beside it, gave the
same figures in 23.7 minutes and 169 core-minutes. The extracted core costs about what the schematic core did
(`top` at tt in 113 s against about 90 s on a quiet machine) once its fingers are merged;
unmerged it cost 637 to 1187 s a corner.

The decoder's `logic` bench is a command bench with no corners (`scripts/logic.py`, run alone
by `make logic`). It compiles and runs two Icarus testbenches in `rtl/tb/`: a self-checking
testbench against a reference model that reads `runs/table.csv`, which prints `failures`, and a
reset test from unknown registers, which prints `reset_unknowns`. Both were 0 in
`signoff sim signoff/beckonlock.toml logic --corner tt`, which took 1.7 s of CPU, and its
planted fault (`tests/faults/swapped_table_entries.patch`) gave 33 failures in 5 s of CPU.
These figures come from runs on their own, not from the `.ci/run` above.
The planted bias fault (`tests/faults/missing_nref_clamp.patch`, a [[fault]] of
`signoff/beckonlock.toml`) reruns `pdown` at ff_hot on a patched copy after `make netlist`. It
has not been timed inside a whole CI run. Run on its own, beside other work on the machine, it
took 139 s wall, and the same patched bench took 104 s of CPU, so CI grows by about 2
core-minutes.
The decoder's kit cells in `drive` and `pdown` and the bench `flow` came later and add about
12 core-minutes to that (the sum of their single runs above; no whole run has been made since).
