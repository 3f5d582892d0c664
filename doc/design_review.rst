Design review findings
======================

The plan was reviewed against the specification before design work, and a second
reading of the plan added R1 and R2. Each finding is listed with its failing case, its
severity, the fix that went in and the test or run that covers it. Where a part is not
built yet, the finding stands on the pending list (``signoff/pending``). Figures of the
committed benches come from one ``signoff run`` on the extracted core, with the driver and the
bias from their schematics, and the model's from the envelope model fitted at each corner;
the others are from block testbenches run during design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With 50 ohm straight on the secondary, k 0.8 and Q 8 and 12 pass at most 66.7 % of the
       drain power, so the first budget gave 13.7 dBm at tt, under the 14 dBm of pout_typ.
     - high
     - A kit MIM resonates the secondary (3.4 pF, set below resonance to leave tank room,
       75.0 % passive), 250 ohm across the drains, 5.8 ohm a side at the top code.
     - ``tests/test_xfmr.py`` (passive efficiency and drain-side resistance against hand
       figures); ``top`` at every corner.
   * - F2
     - The envelope model summed bits fitted at small swing and added the oscillator current
       outside the drain clamp, so it could not match the transistors within 0.5 dB.
     - high
     - ``model/pa_env.va``: each bit saturates at its units' cascode current, the array and the
       PO share one drain clamp whose knee is the units' on-resistance, the PO follows the
       envelope through V / sqrt(|V|^2 + Vmin^2), and the detuning grows with the units that are
       on. The fit reads the array alone at every single bit and near the clamp, and the entries
       on each side of every tail change (``scripts/model.py``).
     - ``model`` at every corner: model_err_db at eight other entries (the top, the middle
       entries at tails 11, 10 and 01, and four at tail 00); its model sweep starts with EN low
       and fails on any envelope there. ``tests/test_envelope.py`` holds the Verilog-A model to
       the Python equations.
   * - F3
     - A tail mirrored from a fixed reference keeps its current over corners while the
       array's falls to 0.64 of tt at ss_hot, so K and the table's order break away from tt.
     - high
     - VTAIL comes from a replica switch unit in ``bias`` (tail 0.60 of tt at ss_hot and 1.25
       at ff_hot in the block run). ``make table`` keeps K >= 1 and the order at every corner
       it is given.
     - ``steps`` (entries around every tail change) at every corner; k_table from the ``model``
       bench's block runs at every corner. ``make table`` picked the present table from block
       runs at all four corners and four mismatch samples (``runs/make_table.txt``).
   * - F4
     - A series MIM pair's midpoint follows the drains' even mode, so a grounded midpoint
       puts 5.1 V on each half at 1.98 V, and an off trim switch sees about 5 V.
     - high
     - Fixed capacitor's midpoint held at VDDPA through a resistor. Each trim unit has two
       MIMs in series on each side of a g5v0d10v5 switch.
     - ``stress`` at ff_hot, with TRIM at the searched code, 000 and 111.
   * - F5
     - The decoder under d_cosim draws no current, while 10 to 16 clocked flops would draw
       28 to 45 uA at ff in power-down.
     - high
     - The decoder's clock is gated by en through the kit's clock-gate cell, and its outputs
       clear with en. ``drive`` and ``pdown`` simulate its yosys netlist of kit cells (56 cells,
       ``make decoder``), so its supply current counts.
     - ``pdown`` at ff_hot with CLK running and ``drive`` at tt, both with the cells; the
       ``logic`` bench counts any gated-clock edge or register load while en is low as a failure.
   * - F6
     - Gating only the first stage makes the keepers fight; a stopped drive with EN high
       leaves one side's switches on across half the primary.
     - medium
     - The first stage parks the chain complementary, EN reaches every per-segment AND, the
       decoder clears with en. A running drive with EN high is a stated condition of use.
     - ``pdown`` at ff_hot from the operating point; ``stress`` with EN falling at three
       drive phases.
   * - F7
     - Thin devices are rated at the ff_hot supply, so an ordinary Miller overshoot fails.
     - medium
     - Thin devices are judged on a 50 ps moving average, thin and thick margins apart.
     - ``tests/test_measure.py`` (a 30 ps and a sustained overshoot); ``stress`` at ff_hot.
   * - F8
     - Fresh runs for every code and trim step put CI over its CPU budget.
     - medium
     - Trim and code sweeps step inside one transient per process (``stop`` and ``alter``). The
       model's block runs are one transient per corner and sample, and a mismatch sample runs
       only the slots that its fit reads. Every run uses KLU, which gives the sparse solver's
       figures in three quarters of its time, and every bench of CI but the stress benches steps at
       10 ps. The model's planted fault is aimed at monotonic_mismatch, whose four sample runs
       are the model bench's shortest.
     - The CPU time of each bench and of the whole ``.ci/run`` (25.4 minutes on eight cores and
       162 core-minutes for 445a834), in the README.
   * - F9
     - The range relation treated the lowest entry as a conductance.
     - medium
     - The lowest entry is one unit as a current source, so the range comes from the array.
     - ``steps`` range_db at every corner.
   * - F10
     - 1.5 % trim steps did not span the MIM spread.
     - low
     - 1.8 % of f0 a step (measured 16 MHz a step at tt, +7.1 and -5.5 % about 100).
     - ``top`` prints the searched code at every corner.
   * - R1
     - Wake measured at the top entry only, which is voltage-limited and hides a slow
       cascode bias; the lowest entry is a current source and would be 4 dB low.
     - medium
     - ``wake`` enables at entries 63, 31 and 0 and reports the longest time.
     - ``wake`` at every corner.
   * - R2
     - A bench that switches IREF with EN hides the reference's current in power-down and
       the start from an overdriven mirror.
     - medium
     - IREF stays on in every bench, from a PMOS mirror with real compliance whose current
       is counted. The bias opens its diode link in power-down, so the pin draws nothing and
       rises to the supply, and each wake starts from there.
     - ``pdown`` (the pin's current is in i_pd_ua) and ``wake``.

Review of the first landing
---------------------------

The first landing was reviewed by reading its netlists and runs, and the changed plan
was read once more against the worst corner. R3 to R10 keep that numbering.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3
     - At tt, code 0, full tail, a 5 mA kick into DRN_P died away. VOSCG near threshold
       held the tail node at 28 mV, every tail unit was in triode and the pair drew 0.41 mA.
     - high
     - 480/0.5 pair in an isolated p-well on the tail node, 29 um coupling MIMs (gate gets
       0.67 of the opposite drain), thick tail units switched at their gates, VOSCG from a
       replica device at full-tail density lifted by a triode nfet. Loop gain 2.2 at ss_cold
       (gm 28.7 mS at the balanced point, 234 ohm across the drains).
     - ``postart`` (po_start) at every corner, with the free-running frequency and the tail
       units' spare saturation voltage; ``make crossed`` at seven crossed corners.
   * - R4
     - Python programs wrote the three leaf schematics and held their sizes.
     - medium
     - The generators, their test and the ``schematics`` target are gone. The ``.sch``
       files are the sources, with each size's reason beside its device.
     - Read in review; no program in the project writes a ``.sch`` file.
   * - R5
     - ``steps`` (51 entries at 20 ns) passed signoff's 30-minute limit on another machine,
       so ``.ci/run`` failed there.
     - high
     - ``steps`` is a command bench of parts at 10 ps that runs the entries its row names, with
       each slot sized from measured settling (``runs/steps_settling.md``); ``wake`` runs its
       three enables as three processes, with windows sized from measured settling
       (``runs/wake_settling.md``: 200, 200 and 130 ns since VOSCG's branch was widened);
       ``stress`` is split by event; both configurations simulate the extracted core with its
       parallel fingers merged (``scripts/merge_fingers.py``), which costs about what the
       schematic does.
     - ``.ci/run`` on a clean clone, with each bench's CPU time recorded in the README.
   * - R6
     - At ff_hot the driver's first-stage NOR middle node reached 2.1 V when EN fell as
       RFIN_N rose.
     - medium
     - EN and every segment enable are sampled by flip-flops on the falling edge of RFIN_P,
       so no enable switches while a running input moves. The driver's worst fell from
       -0.115 V to -0.061 V, which comes from ordinary gate edges at 1.98 V and stays pending
       (``runs/stress_attempts.md``, attempts 7 to 38).
     - ``stress``, ``stress_steps`` and ``stress_trim`` at ff_hot.
   * - R7
     - The gate bias that a W = 40 um pair with its body on VSS needs (about 2.6 V) lies above
       what the bias can give from VDDD.
     - high
     - Headroom worked back from ss_cold at 1.62 V: VOSCG is 1.30 V there against a ceiling of
       1.37 V, and the tail units keep 0.17 V above their Vdsat while the pair oscillates.
     - ``postart`` prints VOSCG and tail_spare_v at every corner.
   * - R8
     - The pair could not start (loop gain about 0.45), and the plan's swing formula was
       twice too high.
     - high
     - gm and the gate divider sized for a loop gain of 2.2 at ss_cold. The swing follows
       (2/pi) I_T R_diff: 0.63 V measured at ss_cold for 4.5 mA and 234 ohm.
     - ``postart`` at every corner.
   * - R9
     - When EN falls at the top entry, the pair charges the tail node to about 2 V as a
       source follower, across thin tail switches.
     - medium
     - No switch sits in the tail stack. The four thick tail units are switched at their
       gates by small thin devices that see only VTAIL and the rails.
     - ``stress`` with EN falling at the top entry and a step from full tail to tail 0.
   * - R10
     - CI was budgeted at a quarter of the measured simulation cost.
     - medium
     - Each bench sized from its simulated time and the measured cost (0.6 to 0.9 core-seconds
       per simulated ns at 10 ps, more at 5 ps), benches split so that they run side by side.
     - The per-bench times in the README, from the clean-clone ``.ci/run``.

Review of the drawn core
------------------------

The landing with the drawn core, the model and the decoder's views was reviewed by reading
its netlists and the waveforms of a clean-clone run, by operating points and short runs at
one corner, and by a chain of kit-sized inverters at ff_hot. The changed plan was then read
once more, which added R20 to R26. The rows below are those that the present design answers
or still holds open; R14, R17, R18, R24, R25 and R26 follow with the lock over the tank's
spread, the model's dynamics and the drawn driver and bias.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - A thin inverter overshoots its own rail by 0.016 to 0.055 V on a 50 ps average at ff,
       1.98 V and 85 C, whatever its fan-out or input edge, so no sizing meets the thin
       rating from a 1.98 V rail (``stress`` -0.0634 V).
     - high
     - Not in the design yet (vdrv_rail in ``signoff/pending``). A first cut of the rail at
       1.80 V lifted ``stress`` from -0.0606 to -0.0303 V (attempt 47), with only the RFIN
       inputs and the bias's reference link left below the rating, and was taken out again for
       its power-down entry (R20). The core and the bias have their VDRV ports, which
       ``spice/pa_top.spice`` ties to VDDD.
     - ``stress``, ``stress_steps``, ``stress_trim`` and ``stress_wake`` at ff_hot, all
       pending with their attempts in ``runs/stress_attempts.md``.
   * - R12
     - In ``stress_steps`` at ff_hot, GN1's late first edge lifted GN0 to 2.058 V through
       7.67 fF between the two tracks (-0.0783 V).
     - medium
     - VSS shields between neighbouring gate tracks and links in ``layout/pa_core.tcl``:
       GN0 to GN1 and GP0 to GP1 fell to 0.09 fF, GN4 to GN5 from 22.5 to 1.5 fF, the core
       from 57,538 to 58,722 um^2. The timing of a new segment's first edge is not changed
       yet (segment_first_edge in ``signoff/pending``).
     - ``stress_steps`` at ff_hot: -0.0607 V (attempt 43), the driver's own final nfet on an
       ordinary edge, no longer GN0.
   * - R13
     - The VCASC branch carried 530 uA at tt with its pfet in triode, so VCASC followed the
       supply; RGP and RGN measured 2.95 kohm against 11 kohm in their notes.
     - medium
     - VCASC comes from IREF through an 8:1 mirror into a thick diode over a thin one. It is
       capped near VDDD at tt and the slow corners, where its level lies above the supply's
       room, and its mirror is saturated at ff_hot (0.31 V spare at 1.46 V). Every note beside
       a size in the bias, and the resistor and tail notes in the core, were checked against
       the operating point at tt (``runs/bias_op_tt.md``, ``runs/bias_op.sp``).
     - ``postart`` at every corner prints VCASC, its intended level, the mirror's spare
       saturation voltage and an off unit's thin drain (1.03 to 1.28 V).
   * - R15
     - The merged extraction and the core's schematic wrote W = n w with nf = n, which the
       continuous models do not treat as n single fingers.
     - medium
     - Every multi-finger device in the three schematics and in the merged extraction is one
       drawn finger with mult = m = n and the junction areas of one copy. Note that signoff's
       ngspice runs with ngbehavior=hsa, which bins on W/nf, so its runs had the right
       on-current before and only the subthreshold current and leakage were low
       (``runs/device_form.md``).
     - ``device_form`` at tt and ff_hot (largest error against single fingers, 0.0005 %);
       ``top`` at tt (15.959 dBm both) and ``pdown`` at ff_hot (1.3648 uA both) on the
       merged against the unmerged extraction.
   * - R16
     - CI took 29.9 minutes and 191.6 core-minutes before the lock cases and the drawn
       driver and bias add their runs.
     - medium
     - Not met yet: see ci_time in ``signoff/pending`` and the README's table of CPU times.
     - The clean-clone ``.ci/run`` named in the README.
   * - R19
     - ``scripts/stress.py`` judged thick devices on gs, ds and gd only, while the cascodes'
       drain to bulk reached 6.37 V as EN fell.
     - low
     - Thick devices are judged on gate to bulk at 5 V and on drain and source to bulk at
       10.5 V too.
     - ``tests/test_stress.py`` (each body pair binding on its own); the stress benches'
       thick margin (1.90 V in ``stress`` at ff_hot).
   * - R20
     - A series drop vanishes at light load, so the first edge after EN returns -0.056 V.
     - high
     - Not in the design yet (vdrv_rail). The first cut held VDRV at 1.80 V from power-down
       to the top entry at ff_hot, but EN falling dipped it to about 1.69 V and its keeper
       recharged it over microseconds, so ``pdown`` read 14.6 to 57 uA. ``stress_wake`` starts
       in power-down with the drive running and raises EN at the lowest entry, so the rail's
       light-load level will be judged.
     - ``stress_wake`` at ff_hot, pending (-0.0607 V, attempt 44).
   * - R21
     - pa_top's buffers, the core's tail-gate inverters and the bias's enable logic switch
       rail to rail from VDDD.
     - high
     - The core's tail-gate inverters and the bias's enable logic take VDRV ports, tied to
       VDDD until the rail exists. The bias's reference link, whose source sits at VDDD with
       its gate on VDRV, is 2/0.5 so that it stays off. The decoder's buffers wait on the rail.
     - The stress benches' per-block thin margins (core -0.045 V, bias -0.024 V in attempt 44).
   * - R22
     - The rail's decoupling (about 100 pF) is as large as the core, with no area line.
     - medium
     - Not in the design yet (vdrv_rail). The first cut used 95 pF of thin MOS capacitor
       (320 nfets of 10/4, about 0.013 mm^2 of gate).
     - To come with the rail.
   * - R23
     - The plan added the lock cases and two configurations to CI without naming a cut.
     - medium
     - Not met yet (ci_time).
     - The README's CI line counts every configuration.
   * - R24
     - Wake figures follow 40 ns of power-down with the bias still charged; the trim was said
       to span the tank at ff_hot.
     - low
     - README and datasheet say where both hold.
     - ``wake``; ``runs/wake_settling.md``; ``top`` at ff_hot.
