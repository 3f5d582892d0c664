# Amplitude table: sweep at tt, check at ss_hot

`python3 scripts/make_table.py tt ss_hot --samples 0 --jobs 2 --out build/table/demo` on the
schematic netlists, to show the sweep and the check at one corner. The table it picked was not
written to rtl/amp_table.svh.

- The sweep ran every code at each of the four tail levels at tt, 68 slots of 10 ns a level
  (five slots of tail current, then codes 1 to 63), 733 ns a run.
- The check ran the 64 entries of the table picked at tt at ss_hot, with the tail current of
  levels 1 to 3 and the 29 codes that K needs with the tail off: 108 slots, 1133 ns, one run.
- Every entry kept K >= 1 (smallest 2.36 at ss_hot, 2.96 at tt) and the order with the 0.5 %
  margin of the block runs, so the first round kept the tt table unchanged. The smallest rise
  between entries is 0.054 dB at both corners.
- The five runs took 1652 s of CPU (0.41 core-s per simulated ns at 5 ps) and 17.4 minutes on
  two cores, with other work sharing the machine.

The printed table is `runs/make_table_tt_ss_hot.txt` and the figures at both corners are
`runs/table_tt_ss_hot.csv`. The table differs from rtl/amp_table.svh in six entries (11, 12,
19, 20, 27 and 28). The block runs' figures moved slightly with the new slot list, and those
entries' candidates were not compared further. The steps entries are the same.
