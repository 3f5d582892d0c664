# Steps bench: settling and time step

The runs are `signoff sim signoff/beckonlock.toml steps` on the schematic netlists of the
core and bias before their redesign (main at f110848). They step the 51 entries that the
present table names in three parts of 17 or 18 entries, each slot two clock periods (20 ns).
The two runs at tt gave each part's first slot four clock periods (40 ns) and ran side by side,
one part at a time each (STEPS_JOBS=1), on this machine while other work shared it. One was at
a 5 ps step (STEPS_TIME_STEP=5p, `runs/steps_tt_5ps.txt`), the other at 10 ps
(`runs/steps_tt_10ps.txt`).

## Settling

`runs/steps_settling_tt.txt` is `python3 scripts/steps.py --settling` on the 5 ps run. It gives
the time from each entry's load edge until the output stays within each limit of its value
over the last eight drive periods of the slot.

- After a step of one entry, every entry settles within 0.02 dB and 0.5 deg in 6.7 ns
  (entries 46, 9, 7, 5 and 3). This sets SETTLE in scripts/steps.py.
- Entries 9, 7, 5 and 3, where the tail turns on from level 0 to level 3, keep moving by about
  0.01 dB through their window. That is within the bench's settling check (half of 0.05 dB)
  but not within 0.01 dB.
- A part's first entry follows the trim at the top entry. Entry 33 settles within 0.02 dB in
  24.4 ns and entry 16 in 17.8 ns. This sets JUMP_SETTLE, so a part's first slot is 50 ns.

A third run at ss_cold (`runs/steps_ss_cold_10ps.txt`, 10 ps, first slots of 50 ns, 574 s
of CPU with one part at a time) gives range_db 31.3545 dB, no bad entry and trim code 2. Its
settling is in `runs/steps_settling_ss_cold.txt`:

- Every step of one entry settles within 0.02 dB and 0.5 deg in 6.7 ns, as at tt.
- The jumps of several entries settle more slowly than at tt. Entry 54 (from 62) takes 10 ns,
  and entry 46 (from 53) still moves by about 0.01 dB at the end of its 20 ns slot.
- The parts' first entries settle within 0.02 dB in 20.0 ns (entry 33) and 7.8 ns (entry 16).

So an entry reached by a jump of more than one entry gets the slot of a part's first entry.
With the factor of 1.5, an ordinary slot is 20 ns and a slot after a jump 50 ns, since the
window of eight periods (8.9 ns) and the settling do not fit in one 10 ns clock period.

## Time step

| Figure | 5 ps | 10 ps |
|---|---|---|
| range_db | 29.6083 dB | 29.6057 dB |
| bad_entries | 0 | 0 |
| largest change of an entry's power | | 0.0045 dB (entry 16) |
| largest change of an entry's phase | | 0.09 deg (entry 1) |
| trim code | 3 | 3 |
| CPU, three parts | 755 s | 481 s |

The smallest step between adjacent entries is 0.056 dB (45 over 44) in both runs. Every
figure moves by far less than 0.05 dB, so the bench runs at 10 ps.

## Redesigned core and bias (main at c6d2ba7)

One run at tt and 10 ps on the redesigned netlists, with the same table and entries, two parts
at a time, stopped with "entry 44 has not settled in its window". Every part had run, and
`runs/steps_settling_tt_redesign.txt` is `python3 scripts/steps.py --settling` on it. Judged
over the last eight periods of each slot:

- Entries 1, 3, 5, 7, 9, 12, 14, 16, 18 and 22, with the tail on and few array units, drift by
  7 to 90 deg across the window, so they are not locked.
- Entries 25, 27, 29, 33 and 37 drift by 2 to 3 deg and their output still grows by 0.26 to
  0.50 dB from the window's first half to its second.
- Many other entries still fall by 0.01 to 0.03 dB from the window's first half to its second
  (entry 44 by 0.028 dB). At entry 44 the periods of the window spread by more than the
  0.025 dB that the bench allows about their mean.

The table was picked for the core before its redesign, so these entries are expected to move
once `make table` is rerun. The slot sizes (SETTLE, JUMP_SETTLE and FACTOR in
scripts/steps.py) must then be measured again on the new table.


## Extracted core, wider VOSCG branch, table of runs/make_table.txt (main after 44cb091)

`signoff sim signoff/beckonlock.toml steps -j 4` at the four corners, on the extracted core
with its fingers merged and the table picked again, 26 entries in two parts a corner: function
0 bad entries at every corner, range 32.29 dB (ff_hot) to 35.32 dB. Each part took 429 to 555 s
of CPU with eight processes on eight cores. `python3 scripts/steps.py --settling` on each run
gives the settling from the load edge to within 0.02 dB and 0.5 deg (ns). At the tighter 0.01 dB
and 0.2 deg, entry 17 at ff_hot had not settled within its window; every other entry had.

| Entry | Slot (ns) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| 63 | 50 | 0.00 | 14.44 | 6.67 | 0.00 |
| 62 | 20 | 4.44 | 4.44 | 4.44 | 4.44 |
| 60 | 50 | 5.56 | 11.11 | 13.33 | 4.44 |
| 59 | 20 | 4.44 | 4.44 | 4.44 | 4.44 |
| 58 | 20 | 4.44 | 5.56 | 5.56 | 4.44 |
| 57 | 20 | 4.44 | 4.44 | 4.44 | 3.33 |
| 56 | 20 | 3.33 | 5.56 | 4.44 | 3.33 |
| 54 | 50 | 4.44 | 4.44 | 5.56 | 4.44 |
| 53 | 20 | 4.44 | 4.44 | 4.44 | 3.33 |
| 46 | 50 | 7.78 | 13.33 | 15.56 | 4.44 |
| 45 | 20 | 4.44 | 4.44 | 5.56 | 4.44 |
| 44 | 20 | 4.44 | 5.56 | 5.56 | 4.44 |
| 43 | 20 | 4.44 | 4.44 | 5.56 | 4.44 |
| 42 | 20 | 4.44 | 5.56 | 5.56 | 4.44 |
| 42 | 50 | 11.11 | 15.56 | 17.78 | 7.78 |
| 41 | 20 | 4.44 | 5.56 | 5.56 | 4.44 |
| 40 | 20 | 4.44 | 4.44 | 5.56 | 4.44 |
| 39 | 20 | 4.44 | 5.56 | 5.56 | 4.44 |
| 36 | 50 | 6.67 | 11.11 | 13.33 | 4.44 |
| 35 | 20 | 4.44 | 5.56 | 5.56 | 4.44 |
| 27 | 50 | 15.56 | 24.44 | 24.44 | 13.33 |
| 26 | 20 | 4.44 | 5.56 | 4.44 | 4.44 |
| 18 | 50 | 27.78 | 18.89 | 21.11 | 22.22 |
| 17 | 20 | 5.56 | 6.67 | 6.67 | 7.78 |
| 9 | 50 | 25.56 | 14.44 | 22.22 | 27.78 |
| 8 | 20 | 5.56 | 6.67 | 5.56 | 5.56 |
| 0 | 50 | 11.11 | 12.22 | 15.56 | 16.67 |

The slowest step of one entry settles in 7.8 ns (entry 17 at ff_hot) and the slowest jump in
27.8 ns (entry 18 at tt, entry 9 at ff_hot), against 6.7 and 24.4 ns on the core before its
redesign. The slots stay 20 and 50 ns: their windows start 11.1 and 41.1 ns after the load
edge, 1.4 and 1.48 times those settling times, so FACTOR in scripts/steps.py is now 1.4 with
SETTLE and JUMP_SETTLE at the measured 7.8 and 27.8 ns. The bench's own check (a window whose
amplitude moves by more than 0.025 dB fails) passed at every entry and corner.
