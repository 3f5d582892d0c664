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

Every figure below comes from the schematic: the xschem netlists with the kit's junction
areas, the estimated wire loads of `spice/pa_top.spice` and the decoder in the loop through
d_cosim. The core is not drawn yet and the envelope model is not built. The figures are from
one `signoff run signoff/beckonlock.toml` on this machine, bench by bench as named.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| pout_top, pout_typ | >= 12 dBm; 14 to 16 dBm at tt | 15.51 dBm | 14.51 dBm | 13.76 dBm | 16.36 dBm | `top` |
| de_top (stretch 45 % at tt) | >= 30 % | 54.6 % | 54.4 % | 50.3 % | 53.4 % | `top` |
| range | >= 20 dB | 29.6 dB | 31.4 dB | 32.0 dB | 28.6 dB | `steps` |
| function (bad entries) | 0 | 0 | 0 | 0 | 0 | `steps` |
| wake (longest of entries 63, 31, 0) | <= 150 ns | 6.7 ns | 7.8 ns | 6.7 ns | 5.6 ns | `wake` |
| drive_power | <= 20 mW | 8.90 mW | | | | `drive` |
| powerdown | <= 10 uA | | | | 0.43 uA | `pdown` |
| stress | >= 0 V | | | | -0.115 V (missed) | `stress` |

Notes on these figures:

- drive_power and powerdown count the driver, the bias and the IREF pin. The decoder runs in
  d_cosim and draws no supply current there, so it is not counted yet.
- The stress row is missed by the driver's first stage and enable nets, which overshoot the
  thin devices' 1.98 V rating by up to 0.115 V (50 ps average) when EN switches with the drive
  running. The thick devices keep 0.43 V of margin and the MIMs 0.60 V. The attempts so far
  are recorded in `runs/stress_attempts.md`.
- The trim search settled at code 011 at tt and ss_hot, 010 at ss_cold and 100 at ff_hot.
- The amplitude table was picked from block runs at tt only (`runs/table.csv`,
  `runs/make_table_tt.txt`). Its order holds at every corner in `steps`.
- The wake figures start from EN rising 2.9 ns before a decoder clock edge. An edge that just
  misses a clock edge adds up to 10 ns.

## Curves

The drains at the top entry are the ICD's half sines, peaking at 5.1 V (0.9 pi VDD) at tt:

![Drains at the top entry](doc/drains_top.png)

`make typ` steps all 64 entries through the decoder at tt (`runs/typ_tt.txt`, schematic, run
on this machine). Output power rises at every entry, from -14.2 dBm to 15.5 dBm, and no entry
drifts by more than 0.2 degrees. The output phase moves by 27.9 degrees across the entries,
which the envelope model and its predistortion are to take up.

![Output power and phase against entry](doc/typ_entries.png)

`make plots` redraws both from the last `top` run and `runs/typ_tt.txt`.

## Use

Two commands cover the work:

```
make typ     # all 64 entries at tt: output power, drain efficiency and phase (about 25 minutes)
make test    # netlists, decoder, pytest, then signoff run on signoff/beckonlock.toml
```

The schematics in `xschem/` are the sources of the three leaf blocks, with the reason for
each size written beside its device.
`make table` reruns the block runs and writes `rtl/amp_table.svh` and the steps bench's
entries (`CORNERS="tt ss_cold ss_hot ff_hot"` takes all four corners), and `make wake` prints
the time to lock.

The project needs `signoff`, the sign-off command installed on this kind of machine, besides
ngspice, xschem, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. Only a run whose last line
reads SIGNOFF PASS is signed off. Until then a run ends SIGNOFF OPEN, with every open item
listed in `signoff/pending`.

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
- The trim is static. Each bench searches it first, at the top entry, in three steps.

## Benches and CPU time

Each bench is a plain ngspice deck in `benches/`, run by `signoff` at its row's corners with
the blocks as listed cells. The measurement scripts in `scripts/` read the waveform files that
the decks write. Every transistor bench searches the trim first, inside its own transient.

| Bench | Simulated | Time for one corner | Corners |
|---|---|---|---|
| `top`, `drive` | 75 ns | 110 to 120 s | 4, and 1 |
| `steps` | 1076 ns | 1470 to 1560 s | 4 |
| `wake` | 682 ns | 960 to 1020 s | 4 |
| `pdown` | 60 ns | 70 s | 1 |
| `stress` | 272 ns | 370 s, and 14 s for its script | 1 |

The times are wall times of single-threaded ngspice runs in that `signoff run`, with up to
nine runs sharing eight cores. The whole run took 26 minutes and about 185 core-minutes,
over the 120 core-minutes planned; `steps` and `wake` take most of it.
