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
judged on its extraction. A Verilog-A model of the PA's complex envelope, fitted to block runs at
each corner, carries the rows that need all 64 entries or a 64-QAM stream.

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

The figures below come from one `.ci/run` on a clean clone of commit 445a834 on this machine
(both `signoff run`s, as `make test` starts them; 25.4 minutes on eight cores). Every transistor
figure is from the drawn core's extraction (`signoff extract`, its parallel fingers merged into
multi-finger devices by `scripts/merge_fingers.py`, every capacitance kept), with the driver and
the bias from their schematics with the kit's junction areas. The decoder runs through d_cosim,
except in `drive` and `pdown`, which simulate its 56 kit cells. The model rows come from the
envelope model fitted at the same corner, and k_table from the model bench's block runs of the
transistors. `signoff/core.toml` runs the same `top` bench around the same extracted core for its
rows core_pout and core_de (13.89 dBm and 45.41 % at ss_hot), where it passes (SIGNOFF PASS).
The main configuration ends SIGNOFF OPEN: the three stress rows are missed and stand in
`signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| pout_top, pout_typ | >= 12 dBm; 14 to 16 dBm at tt | 15.96 dBm | 14.67 dBm | 13.89 dBm | 16.83 dBm | `top` |
| de_top (stretch 45 % at tt) | >= 30 % | 52.5 % | 50.7 % | 45.4 % | 49.8 % | `top` |
| po_start | >= 0.5 V | 1.51 V | 0.76 V | 0.72 V | 2.12 V | `postart` |
| range | >= 20 dB | 32.9 dB | 34.3 dB | 35.3 dB | 32.3 dB | `steps` |
| function (bad entries) | 0 | 0 | 0 | 0 | 0 | `steps` |
| wake (longest of entries 63, 31, 0) | <= 150 ns | 44.4 ns | 42.2 ns | 42.2 ns | 43.3 ns | `wake` |
| drive_power | <= 20 mW | 11.19 mW | | | | `drive` |
| powerdown | <= 10 uA | | | | 1.36 uA | `pdown` |
| k_table | >= 1 | 3.33 | 5.45 | 4.47 | 2.66 | `model`, block runs |
| model_match | <= 0.5 dB | 0.29 dB | 0.16 dB | 0.14 dB | 0.35 dB | `model` |
| monotonic | >= 0 dB | 0.038 dB | 0.020 dB | 0.058 dB | 0.031 dB | `model` |
| monotonic_mismatch (4 samples at tt) | >= 0 dB | 0.037 to 0.038 dB | | | | `model` |
| evm | <= 4 % | 0.66 % | 0.53 % | 0.71 % | | `model` |
| ampm_stretch (stretch) | <= 15 deg | 29.8 deg | 35.5 deg | 34.4 deg | 31.7 deg | `model` |
| logic_bench, logic_reset | 0 | 0, 0 | | | | `logic` |
| flow_violations | 0 | 0 | | | | `flow` |
| flow_setup, flow_hold | >= 0 ns | 4.757 ns, 0.112 ns | | | | `flow` |
| stress | >= 0 V | | | | -0.063 V (missed) | `stress` |
| stress_steps, stress_trim | >= 0 V | | | | -0.078 V, -0.064 V (missed) | `stress_steps`, `stress_trim` |

The four planted faults are caught: a dropped via in the core's layout (LVS, `signoff/core.toml`),
the bias's NREF clamp left out (powerdown), two segment enables crossed at the driver
(monotonic_mismatch, -9 dB at entry 15 when it was tried on its own) and two table entries
swapped (logic_bench).

Notes on these figures:

- drive_power and powerdown count the driver, the bias, the IREF pin and the decoder as its kit
  cells (yosys, `make decoder`). The decoder draws 10.9 uA at tt with the top entry held and
  the clock running, and 0.84 uA at ff_hot in power-down, where its clock gate holds the
  registers' clock low (runs of `drive` and `pdown` alone, with the sparse solver).
- The decoder goes through the stock OpenROAD flow for sky130hd (`flow/`, `make flow`, or the
  bench `flow` in its own run folder) at a 10 ns clock, the slow (ss, 100 C, 1.60 V) and fast
  (ff, -40 C, 1.95 V) Liberty corners and 5 % derates. The worst setup-side slack is a recovery
  check from EN and the worst hold-side slack a removal check from RST_N, both at the slow corner.
- The stress rows are missed by ordinary gate edges at 1.98 V, which pass the thin rating on a
  50 ps average: the driver's first stage (-0.063 V) and, during the entry steps, segment 0's
  gate net GN0, which reaches 2.06 V (-0.078 V). EN and the segment enables are sampled on the
  drive's own edge, so EN switching no longer sets the figure. The 41 attempts are recorded in
  `runs/stress_attempts.md`.
- AM-PM across the 64 entries before predistortion is 30 to 35 degrees, twice the stretch aim.
  It comes from the segments' own delays at low entries (a block run of a mismatch sample at tt
  read 68 deg at code 1 and 88 to 89 deg at codes 8 and 16) and from the detuning that the
  switches' capacitance adds, and the predistortion removes it (EVM 15.5 % before and 0.66 %
  after at tt).
- The table was picked on this core from block runs at all four corners and four mismatch
  samples at tt (`make table`, `runs/make_table.txt`, `runs/table.csv`). The tail level rises at
  entries 42, 45 and 59. `steps` steps the table from the top down; a step up where the tail
  level rises settles more slowly (`typ_tail_rise` in `signoff/pending`).
- The power oscillator starts on its own at every corner (`postart`, code 0, full tail). At
  seven crossed corners it was shown on the schematic core before the VOSCG branch was widened
  (`runs/crossed_corners.md`, `make crossed`).

## Envelope model

`model/pa_env.va` (OpenVAF) integrates the tank's complex envelope, tau dV/dt = I - (1 - j d) V.
Each bit of the array drives its own current and phase while its units' cascodes saturate, the
power oscillator's current follows the envelope through V / sqrt(|V|^2 + Vmin^2) at the tail
level's own gain and phase, and both pass through one drain clamp, c = h / sqrt(h^2 + Vknee^2)
with h = Vclamp - |V|, so the swing never exceeds Vclamp. The detuning d grows with the units
that are on and is zero at the top code, where the trim centres the tank. Its inputs are the
8-bit word, the drive phase and EN, and its outputs I and Q.

The `model` bench (`scripts/model.py`) runs one transient of the PA with A and T driven directly
at each corner and sample: the trim, the entries on each side of every tail change and the
compared entries, the PO alone at each tail level (for K), and the array alone at every single
bit, near the clamp and at every code that K needs. It fits the model to those runs
(`scripts/envelope.py`), holding the rise across each tail change, and runs it behind the
decoder in d_cosim: the 64 entries from a start with EN low, then 512 seeded 64-QAM symbols at
5 MSym/s with a raised-cosine pulse (roll-off 0.35), without and with a static AM-AM and AM-PM
lookup from that sweep. `make evm` runs it at tt and draws the curves in the datasheet.

## Datasheet

`doc/datasheet.md` (`make datasheet`, from the reports of the run above) holds the pins, the
conditions of use, every row at every corner with its limit, margin and source, the amplitude
table and the curves: output power, efficiency and phase against entry, the drains at the top
entry, a wake transient, AM-AM and AM-PM before and after predistortion, the 64-QAM
constellation and spectrum, and the core's layout.

## Use

Two commands cover the work, each with its own set-up (the Python packages of
`requirements.txt` included):

```
make typ     # all 64 entries at tt: output power, drain efficiency and phase
make test    # netlists, decoder, core layout, pytest, then signoff run on both configurations
```

The schematics in `xschem/` are the sources of the three leaf blocks, with the reason for
each size written beside its device. `make core-layout` draws the core with Magic
(`layout/pa_core.tcl`), `make extracted` extracts it and merges its fingers
(`build/extracted/pa_core_merged.spice`, which both configurations simulate), and `make pex`
runs `top` at tt around it. `make table CORNERS="tt ss_cold ss_hot ff_hot"` sweeps every code
at tt, checks the picked entries at the other corners and at four mismatch samples, and writes
`rtl/amp_table.svh` and the steps bench's entries. `make evm` runs the model at tt, `make logic`
the decoder's testbenches, `make flow` the decoder through ORFS in `build/flow`, `make wake`
prints the time to lock and `make wake-plot` draws `doc/wake.png`, `make datasheet` writes the
datasheet, `make crossed` runs the short benches at the crossed corners, and `make xfmr-sweep`
sweeps the transformer.

The project needs `signoff`, the sign-off command installed on this kind of machine, besides
ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, OpenVAF, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. Only a run whose
last line reads SIGNOFF PASS is signed off. Until then a run ends SIGNOFF OPEN, with every open
item listed in `signoff/pending`.

## Benches and CPU time

Each bench is a plain ngspice deck in `benches/`, or a command that runs such decks in parts
(`steps`, `wake`) or runs its block runs and then its own decks (`model`), run by `signoff` at
its row's corners with the blocks as listed cells. The measurement scripts in `scripts/` read
the waveform files that the decks write. Every transistor bench searches the trim first, inside
its own transient. Every run uses the KLU solver, which gave the sparse solver's figures for
`top` at tt in three quarters of its time. Every bench that CI runs steps at 10 ps but the stress
benches, at 5 ps; 10 ps gave the 5 ps figures of `top` within 0.002 dB and 0.03 % of efficiency.
`make typ` and `make table` keep 5 ps.

| Bench | Simulated | Time for one corner in that run | Corners |
|---|---|---|---|
| `top` | 75 ns | 106 to 155 s wall | 4 |
| `drive` | 75 ns, decoder as kit cells | 319 s wall | 1 |
| `postart` | 40 ns | 29 to 38 s wall | 4 |
| `steps` | two parts of 455 and 495 ns, side by side | 332 to 463 s of CPU a part | 4 |
| `wake` | three processes of 292, 292 and 222 ns, side by side | 158 to 277 s of CPU a process | 4 |
| `model` | block runs of 450 ns (204 ns for a mismatch sample), then the model | 250 to 312 s of CPU for the block runs (119 to 152 s a sample) | 4, and 4 samples |
| `pdown` | 60 ns, decoder as kit cells | 216 s wall | 1 |
| `logic` | two Icarus testbenches | about 2 s | 1 |
| `flow` | ORFS and OpenSTA on two cores | about 2 minutes wall | 1 |
| `stress`, `stress_steps`, `stress_trim` | 150, 112 and 92 ns at 5 ps | 269, 134 and 95 s wall | 1 |

The beckonlock run's spec group took 1195 s and its three faults 272 s (the model's fault reruns
its four samples two at a time, 271 s; the bias's reruns `pdown`, 127 s); the core's spec group
took 307 s. The whole `.ci/run` took 25.4 minutes on eight cores and 162 core-minutes (user and
system time of the run's processes), within the 30 minutes and about 200 core-minutes planned.
A last clean-clone run, of 432d5ef (the same benches, with later changes to docs, comments and
the names of three test cases), gave the same figures in 29.1 minutes and 192 core-minutes: the
same runs took about a fifth more CPU time that hour (`steps` at tt 926 s of CPU against 776 s), which
leaves the 30 minutes little room.
`make typ` ran to its end on a fresh clone of a2b848f with an empty HOME in 25.5 minutes, and
gave `runs/typ_tt.txt` unchanged.
