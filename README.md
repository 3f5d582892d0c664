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
static 3-bit trim centres the tank, except at ff_hot, where it ends at 111 with the tank still
above 900 MHz. The core is drawn (`make core-layout`), and every row is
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

The figures below come from one `.ci/run` on a clean clone of commit 92a7c23 on this machine
(both `signoff run`s, as `make test` starts them; 30.7 minutes on eight cores and 204
core-minutes). Every transistor figure is from the drawn core's extraction (`signoff extract`,
its parallel fingers merged by `scripts/merge_fingers.py` into one drawn finger with m = n,
every capacitance kept), with the driver and the bias from their schematics with the kit's
junction areas. The decoder runs through d_cosim, except in `drive` and `pdown`, which simulate
its 56 kit cells. The model rows come from the envelope model fitted at the same corner, and
k_table from the model bench's block runs of the transistors. `signoff/core.toml` runs the same
`top` bench around the same extracted core for its rows core_pout and core_de (14.02 dBm and
46.31 % at ss_hot, 46.12 % at ff_hot), where it passes (SIGNOFF PASS). The main configuration
ends SIGNOFF OPEN: the four stress rows are missed and stand in `signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| pout_top, pout_typ | >= 12 dBm; 14 to 16 dBm at tt | 15.87 dBm | 14.92 dBm | 14.02 dBm | 16.10 dBm | `top` |
| de_top (stretch 45 % at tt) | >= 30 % | 51.7 % | 51.9 % | 46.3 % | 46.1 % | `top` |
| po_start | >= 0.5 V | 1.45 V | 0.89 V | 0.79 V | 1.39 V | `postart` |
| range | >= 20 dB | 33.1 dB | 33.8 dB | 34.9 dB | 34.8 dB | `steps` |
| function (bad entries) | 0 | 0 | 0 | 0 | 0 | `steps` |
| wake (longest of entries 63, 31, 0) | <= 150 ns | 44.4 ns | 37.8 ns | 37.8 ns | 37.8 ns | `wake` |
| drive_power | <= 20 mW | 12.40 mW | | | | `drive` |
| powerdown | <= 10 uA | | | | 1.29 uA | `pdown` |
| k_table | >= 1 | 3.45 | 4.93 | 4.28 | 3.70 | `model`, block runs |
| model_match | <= 0.5 dB | 0.23 dB | 0.19 dB | 0.07 dB | 0.17 dB | `model` |
| monotonic | >= 0 dB | 0.041 dB | 0.030 dB | 0.052 dB | 0.065 dB | `model` |
| monotonic_mismatch (4 samples at tt) | >= 0 dB | 0.040 to 0.041 dB | | | | `model` |
| evm | <= 4 % | 1.12 % | 0.54 % | 1.00 % | | `model` |
| ampm_stretch (stretch) | <= 15 deg | 30.8 deg | 34.9 deg | 34.2 deg | 25.9 deg | `model` |
| logic_bench, logic_reset | 0 | 0, 0 | | | | `logic` |
| flow_violations | 0 | 0 | | | | `flow` |
| flow_setup, flow_hold | >= 0 ns | 4.757 ns, 0.112 ns | | | | `flow` |
| stress | >= 0 V | | | | -0.0605 V (missed) | `stress` |
| stress_steps, stress_trim, stress_wake | >= 0 V | | | | -0.0606, -0.0605, -0.0606 V (missed) | the three benches |
| device_form (the project's row) | <= 0.5 % | 0.0005 % | | | 0.0001 % | `device_form` |

The wake figures are for EN rising 40 ns after it fell from the top entry, while VOSCG and VCASC
are still partly charged. After a longer power-down they start from VSS, and the wake takes
longer: 51.1 and 60.0 ns at entries 63 and 31 after 240 ns low, in a hand run at tt on the
extracted core (`runs/wake_settling.md`).

The four planted faults are caught: a dropped via in the core's layout (LVS, `signoff/core.toml`),
the bias's NREF clamp left out (powerdown), two segment enables crossed at the driver
(monotonic_mismatch, -9 dB at entry 15 when it was tried on its own) and two table entries
swapped (logic_bench).

Notes on these figures:

- drive_power and powerdown count the driver, the bias, the IREF pin and the decoder as its kit
  cells (yosys, `make decoder`). The decoder draws 10.9 uA at tt with the top entry held and
  the clock running, and 0.84 uA at ff_hot in power-down, where its clock gate holds the
  registers' clock low (runs of `drive` and `pdown` alone, with the sparse solver). drive_power
  rose from 11.19 mW because the core's gate tracks are now shielded with VSS, which turns the
  coupling between tracks that switch together into load.
- The decoder goes through the stock OpenROAD flow for sky130hd (`flow/`, `make flow`, or the
  bench `flow` in its own run folder) at a 10 ns clock, the slow (ss, 100 C, 1.60 V) and fast
  (ff, -40 C, 1.95 V) Liberty corners and 5 % derates. The worst setup-side slack is a recovery
  check from EN and the worst hold-side slack a removal check from RST_N, both at the slow corner.
- The stress rows are missed by ordinary gate edges at 1.98 V in the driver, which a thin
  inverter cannot keep within its own rail on a 50 ps average at ff_hot. The shields removed
  GN0's lift during the entry steps (-0.078 V before), and every row now reads -0.0605 to
  -0.0606 V at the driver's segment 5 hold. A regulated driver rail at 1.80 V took `stress` to
  -0.030 V in a first cut, but it was taken out again because entering power-down left the PA
  drawing 14.6 to 57 uA at ff_hot (vdrv_rail in `signoff/pending`, attempts 46 and 47 in
  `runs/stress_attempts.md`). The core's tail-gate inverters and the bias's enable logic have
  their VDRV ports, which `spice/pa_top.spice` ties to VDDD until then.
- Thick devices are judged on their body pairs too (gate to bulk at 5 V, drain and source to
  bulk at 10.5 V); the thick margin is 1.88 V or more in every stress bench.
- Every multi-finger device is one drawn finger with m = n in the schematics and in the merged
  extraction, which agrees with single fingers within 0.0005 % (`device_form`,
  `runs/device_form.md`). `top` at tt gives 15.959 dBm on both the merged and the unmerged
  extraction, and `pdown` at ff_hot 1.3648 uA on both.
- VCASC comes from IREF through a saturated mirror into a thick and a thin diode. At tt and the
  slow corners its level lies above the supply's room and VCASC is capped near VDDD (1.64 V at
  tt); at ff_hot the mirror is in saturation with 0.31 V to spare (1.46 V). An off unit's thin
  drain sits at 1.03 to 1.28 V (`postart`, `runs/bias_op_tt.md`).
- The trim search ends on the smaller error of the two codes that bracket the zero. At ff_hot
  it ends at 111 with the tank still above 900 MHz (+5 deg), which lowers de_top there to 46 %
  (trim_range in `signoff/pending`).
- AM-PM across the 64 entries before predistortion is 26 to 35 degrees, twice the stretch aim.
  It comes from the segments' own delays at low entries and from the detuning that the
  switches' capacitance adds, and the predistortion removes it (EVM 15.4 % before and 1.12 %
  after at tt).
- The table was picked on the core before its shields and the new cascode bias, from block
  runs at all four corners and four mismatch samples at tt (`make table`, `runs/make_table.txt`,
  `runs/table.csv`), and still gives function 0 and K of 3.45 or more everywhere. The tail
  level rises at entries 42, 45 and 59. `steps` steps the table from the top down; a step up
  where the tail level rises settles more slowly (`typ_tail_rise` in `signoff/pending`).
- The power oscillator starts on its own at every corner (`postart`, code 0, full tail). At
  seven crossed corners it was shown on the schematic core before the VOSCG branch was widened
  (`runs/crossed_corners.md`, `make crossed`).

## Envelope model

`model/pa_env.va` (OpenVAF) integrates the tank's complex envelope, tau dV/dt = I - (1 - j d) V.
Each bit of the array drives its own current and phase while its units' cascodes saturate, the
power oscillator's current follows the envelope through V / sqrt(|V|^2 + Vmin^2) at the tail
level's own gain and phase, and both pass through one drain clamp, c = h / sqrt(h^2 + Vknee^2)
with h = Vclamp - |V|, so the swing never exceeds Vclamp. The detuning d grows with the units
that are on and is zero at the top code, where the trim is searched. Its inputs are the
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

| Bench | Simulated | Time for one corner in the run of 92a7c23 | Corners |
|---|---|---|---|
| `top` | 75 ns | 150 to 190 s wall | 4 |
| `drive` | 75 ns, decoder as kit cells | 359 s wall | 1 |
| `postart` | 40 ns | 49 to 65 s wall | 4 |
| `steps` | two parts of 455 and 495 ns, side by side | 860 to 1028 s of CPU for both parts | 4 |
| `wake` | three processes of 292, 292 and 222 ns, side by side | 200 to 358 s of CPU a process | 4 |
| `model` | block runs of 450 ns (204 ns for a mismatch sample), then the model | 315 to 367 s of CPU for the block runs (152 to 179 s a sample) | 4, and 4 samples |
| `pdown` | 60 ns, decoder as kit cells | 268 s wall | 1 |
| `logic` | two Icarus testbenches | about 2 s | 1 |
| `flow` | ORFS and OpenSTA on two cores | 184 s wall | 1 |
| `stress`, `stress_steps`, `stress_trim`, `stress_wake` | 150, 112, 92 and 105 ns at 5 ps | 366, 199, 128 and 197 s wall | 1 |
| `device_form` | DC sweeps of three devices, no PA | about 3 s | 2 |

Wall times were taken with every core busy, so they run long against a quiet machine. The
beckonlock run's spec group took 1504 s and its three faults 255 s; the core's spec group took
394 s beside it. The whole `.ci/run` took 30.7 minutes on eight cores and 204 core-minutes (user
and system time of the run's processes), over the 25 minutes and 170 core-minutes that the
drawn driver and bias need left for them, and 0.7 minutes over the 30-minute aim (ci_time in
`signoff/pending`). The same benches took 25.4 to 29.9 minutes and 162 to 192 core-minutes in
earlier runs; this run added `stress_wake` and `device_form`, and its `steps` and `wake` took
about a tenth more CPU time than before (`steps` at tt 1001 s against 926 s). In that run `wake`
started only as `steps` finished, and the two together set the spec group's length, so the next
cut is in their windows.
`make typ` ran to its end on a fresh clone of a2b848f with an empty HOME in 25.5 minutes, and
gave `runs/typ_tt.txt` unchanged.
