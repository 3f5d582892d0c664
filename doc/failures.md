# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in. All figures are from the schematic. Those under core, driver and bias in the first cut come from block testbenches with ideal stand-ins for the neighbouring blocks, run during design and not kept in the repository; those under the whole PA come from the `stress` bench at ff_hot. Those under the power oscillator come from the `postart` and `top` benches and the `make crossed` run, each named beside its figure.

## Core and transformer

- **Primary loss resistors dropped the supply.** A series wL/Q resistor in each primary half dropped 0.25 to 0.3 V of the supply at 35 mA (about 10 mW). A winding's DC resistance is far lower than its RF loss, so each loss resistor is now bypassed by 16 nH for DC, with Q still 8 at 900 MHz.
- **Exactly resonated secondary left no room for the array.** The tank could then take only 0.64 pF across the drains, less than the array's own drain capacitance, and the leakage inductance resonated with it near 2.3 f0, which flattened the half sines (14.6 dBm at 54 %). The secondary MIM is now 3.4 pF, below resonance, which gives 1.14 pF of tank at a cost of 2.5 points of passive efficiency (75.0 % against 77.5 %).
- **Too little feed inductance held the drains' common mode.** With 1 nH at the centre tap the drains could not swing as half sines and efficiency fell to 47 %. A 15 nH feed (the choke, with its decoupling at VDDPA) restored 55 %.
- **Trim switches too small.** Switches of 5 to 20 um had an on-resistance close to the MIM pair's reactance, the switch nodes pumped to about 1.2 V and the switches never turned on, so the trim spanned 4.4 % of f0. Switches of 57, 112 and 225 um now span 12.6 %.
- **Tail node undershoot.** The tail node dipped to -25 mV when both oscillator gates fell, which put 2.00 V (50 ps average) on a tail switch at ff_hot. A 15 x 15 um MIM on the tail node holds the dip to -4.5 mV.
- **Off trim node at ff_hot.** An off trim node followed about 0.84 of its drain plus junction pumping, so |Vgs| of its switch reached 4.97 V at TRIM = 000. The larger trim switch adds node capacitance, and the worst |Vgs| is now 4.56 V.

## Power oscillator

- **The pair never started.** VOSCG (0.965 V) from a replica near threshold held the tail node at 28 mV, every tail unit sat in triode, and the pair drew 0.41 mA against the 8 mA the tail was set for. A 40 um pair with its body on VSS would have needed about 2.6 V of gate bias. The pair is now 480/0.5 in an isolated p-well with its body on the tail node, VOSCG comes from a replica device at full-tail density, and the tail units are thick and switched at their gates, so no switch sits in the stack.
- **Too little of the drain reached the gates.** With a 17 um coupling MIM against the pair's gate capacitance, the gate followed only 0.33 of the opposite drain, and the oscillator settled at 0.64 V at tt and 0.25 V at ss_cold (`postart`). A 29 um MIM with no gate-to-ground MIM gives 0.67, and the loop gain at ss_cold is 2.2.
- **The trim could not centre the tank.** The pair and its coupling MIMs add about 0.5 pF to each drain, so the trim search ended at 000 with the phase still 11 degrees off at tt, and the drains stepped from 2.4 V as their switches closed (`top`, first transformer). Lowering the secondary MIM alone centred the tank but cost up to 6 points of drain efficiency. The transformer now runs at 0.75 of its first impedance level, with 2.16:1 and a 46 um secondary MIM, and the search lands on 100 at tt (`make xfmr-sweep`, runs/xfmr_sweep.txt).
- **The gate resistors were lost in a schematic edit.** Removing the gate-to-ground MIMs also removed the two gate resistors, so the gates had no DC path. The operating point failed with a singular matrix at og_p, ngspice fell back to a transient op, and `postart` passed at tt on whatever gate bias that left. The crossed corner ff with resistors and capacitors high at -40 C showed it, where the pair did not start. The resistors are back, and `postart` now refuses a run whose operating point failed.
- **A resistor lift starved the tail at hot, slow corners.** The replica's source was first lifted by a poly resistor, whose drop falls with both the replica current and the sheet resistance. At ss with resistors low at 85 C the tail units sat at their Vdsat and the swing was 0.43 V (`make crossed`). A triode nfet now does the lift, and its resistance rises where the replica current falls.

## Driver

- **Models wrong with narrow fingers.** The continuous sky130 models pick the bin on total W but scale on W/nf. An nfet W=6 nf=3 at L=0.15 aborted with a negative mobility, and a pfet W=7 nf=4 gave one eighth of the right current with no warning. Devices under 7.5 um now have one finger, and each (model, W, nf) of the driver was compared with single-finger devices at tt, ss and ff (within 10 %).
- **Power-down current of 16 uA at ff_hot.** A pfet_01v8 at L=0.15 leaks 57 nA/um at ff and 85 C, and about 280 um of pull-ups sit off with full voltage across them in power-down. Every pfet is now L=0.18 and 1.3 times wider, which brings the driver to 0.13 uA and raises top-code power from 5.99 to 6.78 mW.
- **Overlap too large and uneven.** The first cut overlapped by 50 ps and the two sides' duty cycles differed (55.6 % against 51 %), because the NAND and NOR first stages skew in opposite directions and the keepers align only the crossings. Each first stage now has equal rise and fall delay, and the intended skew sits in the chain's pull-up, the segment NAND and the final stage.

- **EN switched against the running drive.** The first stage's held node was pushed past VDDD as its hold let go while RFIN_N rose (attempts 1 to 6). EN and every segment enable are now sampled by small flip-flops on the falling edge of RFIN_P, so they change while the first stage's outputs rest. The segment enables needed the same, because an entry step pushed a segment NAND's middle node to -0.11 V when it met P2's edge.
- **Sampler slips.** The master-slave inverts its data, and the first wiring took the wrong output, so the chain ran in power-down (5.2 mA). With a sampler delay equal to the chain's, the enables still switched on P2's edges (-0.144 V), so a small inverter on a MIM sets the delay. Unequal nfet and pfet widths in the transmission gates kicked the latch nodes to 2.05 V through clock feedthrough, so the widths are equal. Keepers straight on the storage nodes either never let the slave flip (L=0.5, 842 uA in power-down) or held kicks at 2.18 V (L=2), so the gated keepers stayed.
- **The stress row stays at -0.061 V.** What remains are Miller kicks of ordinary gate edges at 1.98 V, which the 50 ps average does not absorb (runs/stress_attempts.md, attempts 7 to 38). The sampled driver has 290 transistors against 144 and costs about 1.7 times the simulation time of every whole-PA bench.
- **The driver rail's first cut failed power-down.** A regulated VDRV (a PMOS pass as a flipped voltage follower against a PNP bandgap, a keeper with EN low) held 1.80 V at ff_hot from power-down to the top entry in its own benches, and `stress` read -0.030 V with it (attempt 47). In the whole PA, EN falling stopped the rail's main bias while the driver still ran for a period or two, which dipped VDRV to about 1.69 V, and the keeper recharged it over microseconds. `pdown` at ff_hot read 14.6 uA from a start in power-down, where the operating point also left a sampler latch between its rails, and 57 uA with EN falling 2 ns into the run. A nodeset of VDRV at its power-down level made the operating point fail into a transient one. The rail was taken out again (commit d012c31, design in 664a036). The main bias must stay on until the sampled enable falls.
- **The rail's first cut met its own traps on the way.** A symmetric sampler latch has a solution between its rails with the drive stopped, which the solver reached in power-down at ss_hot and at ff and -40 C (8 to 21 uA, VDRV at 1.35 V); the rail's benches tie the latch nodes to their rails for the operating point. A set-point capacitor to VDDD dragged the set point up at power-up (1.94 V), so it goes to VSS. EN at VDDD's level toggled the sampler's master every cycle, so a thick level shift brings it onto VDRV. A thin switch whose drain rested at 0 V under a VDDD bulk read -0.001 V, so it is thick.

## Bias

- **Reference pin out of compliance at ss_cold.** A series NMOS between the IREF pin and the mirror diode dropped about 0.8 V at ss and -40 C, which left the pin at 1.54 V and the bench's PMOS source in triode (25 uA instead of 100 uA). The pin is now the diode's drain, and power-down opens the diode's gate link (a transmission gate that carries no DC) while a clamp grounds the gate, so the pin sits one Vgs above ground and draws nothing in power-down.
- **VOSCG too slow to wake.** With 50 uA into a 0.8 pF bypass, VOSCG took 98 ns at tt and 234 ns at ss_cold to settle. The mirror is now 1:1 at 100 uA into a 0.2 pF bypass, and VOSCG settles in 24 to 30 ns at every corner.
- **The output's phase crept for 300 ns after enable.** With VCASC fast, the wake bench's figure at entries 63 and 31 still moved until EN had been high for about 350 ns (73.3 ns at ss_hot in a 350 ns window, 46.7 ns in a 200 ns one). Writing out the bias nodes in a wake part showed VOSCG rising from 0.69 V to 1.52 V over 200 ns: its mirror (about 80 uA, estimated from the 1:128 ratio of VTAIL's diode to the tail) charged both coupling MIMs and both PO gates (about 5 pF) through the gate resistors, from zero after every power-down. The whole VOSCG branch (mirror, replica and triode lift) is now four times wider, which keeps its current density and lift; the figure stops moving from 170 ns, the longest lock fell to 42.2 ns, and the wake windows are 200, 200 and 130 ns (runs/wake_settling.md).
- **Replica unit in triode.** A narrow PMOS diode (12 um) held the replica's drain at 0.5 V, so the replica did not run as the array's units do. A 40 um diode keeps the drain near 1 V.
- **The cascode mirror sat in triode.** The VCASC branch carried 530 uA at tt against the 0.8 mA its 15:1 ratio gave, its pfet sat in triode, and VCASC followed the supply at VDDD less 0.09 to 0.19 V. VCASC now comes from IREF through an 8:1 mirror into a thick diode over a thin one. A first stack gave 1.70 V at tt, which lifted pout_typ to 16.00 dBm at its upper limit, so the stack is wider (1.645 V). A poly resistor under the thick diode gave 530 to 750 ohm of output resistance and about 25 ns of recovery, so a thin diode replaced it. A pfet follower tried as a buffer rang with VCASC's kicks through its Cgs and was dropped (runs/bias_op_tt.md).
- **The reference link leaked with its gate on the driver rail.** Once the enable logic moved to VDRV, the 1/0.15 pfet that links IREF to the mirror saw IREF near VDDD (1.98 V) against a gate at about 1.90 V in power-down, and passed 140 nA at ff_hot. It is 2/0.5 now and passes picoamperes.
- **The thin-drain reading depended on the start.** The core's own thin drains at code 0 read 0.16 to 1.47 V 40 ns after the DC point, depending on the driver's sampled enables at the start, so `postart` reads the level from a copy of one off unit held by leakage alone.

## Whole PA at ff_hot (stress)

- **VCASC rides above VDDD.** The cascode gates couple to the drains' even mode, so VCASC swings 0.1 to 0.2 V above VDDD in operation and up to 2.38 V when EN falls. The thin pass switch and clamp on VCASC saw 2.38 V. Both are now g5v0d10v5 devices.
- **Floating stack nodes in the driver.** With a stack's enable device off, the middle node floated and the running input coupled it to -0.28 V or 2.3 V, so the thin device above saw up to 2.26 V. The enable devices now sit next to the outputs with the running inputs at the rail end, and each middle node is held at its rail while the stack is disabled. A first version held the node while the input device could still be on, which would have fought the input and drawn current; reading the waveforms showed it before it went further.
- **Driver regenerated without its size table.** One regeneration of the driver's schematic ran its generator without the tuned size table, which shifted the overlap and the drive phase by 10 degrees. The tuned table was restored and every later run used it.
- **The tail gates were kicked below VSS.** When EN falls at the top entry the pair charges the tail node to 3.6 V, and each tail unit's Cgd pulls its gate to -0.24 V as the node falls. The thin pass pfet (body on VDDD) and pull-down (gate on VDDD) saw 2.2 V. The pass pfet now has its well on VTAIL and its gate on an inverter supplied from VTAIL, and the pull-down is thick.
- **VOSCG rode to 2.6 V with the gates.** The thin VOSCG clamp saw it when EN fell. It is thick now, and 0.8 pF on VOSCG and on VTAIL holds both against the gates' even mode.

## Layout

- **The drawn core's wiring pulled the tank down.** Magic extracts about 0.75 pF on each drain against the 0.1 pF first estimated: the interleaved array's strips and trunks, and the MIMs' fringe. With the first transformer the trim search ended at 000 with -18 deg at tt on the extracted core (15.42 dBm, 52.6 %). pa_top carried the extracted port wiring for schematic runs (now only the crossed-corner runs, since both configurations simulate the extracted core), and the transformer was swept again (runs/xfmr_sweep.txt, second sweep) down to 0.6 of the first impedance level.
- **Shielding the gate tracks cost drive power and moved the trim.** Neighbouring gate tracks switch together, so their 7.7 fF of coupling had cost no charge. The VSS shields that stop GN1 lifting GN0 turn about 190 fF a side into load to VSS, so the drive power at tt rose from 11.17 to 12.22 mW, and the tank moved by about 1.4 deg at trim code 4. The search then kept code 2 (+1.81 deg) where code 3 read -0.38 deg, which cost 0.8 points of drain efficiency at tt. It now ends on the smaller error of the two codes that bracket the zero.

## Benches

- **The extracted core cost sixteen times the schematic's simulation time.** Magic writes each finger as a device, so the extracted pa_core held 1048 MOSFETs (100 of them shorted dummies) against 85, and `top` took 637 to 1187 s a corner against about 90 s, which kept the layout key out of the main configuration. scripts/merge_fingers.py now merges the parallel fingers of the extraction into multi-finger devices with their summed junction areas, and keeps every capacitance; `top` at tt on the result gives the unmerged figures (15.941 dBm and 52.33 %, against 15.94 dBm and 52.4 %) in 113 s. Both configurations simulate that netlist.

- **steps timed out on a slower machine.** 51 entries of 20 ns in one deck at 5 ps passed signoff's 30-minute limit. `steps` is now a command bench of parts of at most 13 entries at 10 ps, with slots sized from measured settling, and the table lets the tail level only rise, so few entries stand around tail changes.
- **make table found no rising choice for the top entry.** On the extracted core with the wider VOSCG branch, the check runs read entries (61,3) to (59,3) 0.5 to 2.6 % above the top entry (63,3) at every corner and sample, while the tt sweep had the top entry highest. The check runs stepped the top entry first, straight after the tail-current slots where the PO runs free at code 0, and its 10 ns slot read about 1 % low (1.960 against 1.971 for the next slot at sample 1). Each run of keys in a check now begins with a lead slot of its first key, which is not read.
- **make typ reads three entries below the one before.** The typ bench counts up through the 64 entries with 20 ns slots and reads each 9 ns after its load edge. At the three entries where the tail level rises (42, 45 and 59), the array shrinks at once and the new tail unit's current comes up over about 20 ns, so the output first dips by about 0.27 dB and comes within 0.02 dB of the slot's last period only about 20 ns after the request (per-period readings of the waveforms behind runs/typ_tt.txt). Entry 59 reads 15.355 dBm against 15.503 dBm for entry 58. The `steps` bench steps the table from the top down, where a tail unit turns off and the output settles within 8 ns, and found every entry above the next lower one at all four corners. A deck stepping 58 to 59 by hand (the typ run's netlist and its ngspice settings, VTAIL, the tail node and the four tail gates written out) shows why: the two tail units that turn on charge their 160/0.5 thick gates from VTAIL through their 2/0.18 pass pfets with a time constant of about 5 ns (0.53 V at 4.4 ns, 0.99 V at 11 ns), and the charge they take pulls VTAIL, and with it the two units already on, from 1.143 V down to 1.061 V, from which the 80 uA diode branch brings it back over about 20 ns. Wider pass pfets and a stiffer VTAIL (more current in its branch, more bypass) are the means; neither is made yet, and the item stands in signoff/pending (typ_tail_rise).
- **The old table did not hold on the new core.** At tt, ten entries with the tail on and few array units were not locked (7 to 90 deg of drift). The table was picked again from block runs at all four corners and four mismatch samples.
- **The cascode bias recovered slowly.** The output at entries 63 and 31 kept moving for about 300 ns after enable, and at the slow corners `steps` entries after a jump of eight entries did not settle within 50 ns. VCASC's replica mirror carried 0.28 mA into 10.8 pF of bypass. It now carries about 0.8 mA, and every `steps` entry settles within 0.1 dB in 13 ns at ss_cold.
- **The stress benches started outside the conditions of use.** Each starts from a DC point with the drive stopped and EN high, and the first nanoseconds put 2.6 V on VOSCG. The first 5 ns are no longer kept or judged.
- **CI passed its 30 minutes with the model and the decoder's cells.** The clean-clone run of 79bfb65 took 31.5 minutes and 195 core-minutes: `steps`, `wake` and the model's block runs kept eight cores busy for 25 minutes, and the faults, which signoff runs two cores apiece after the spec group, took 5 more (the model's four samples in two rounds). Giving the main configuration twelve jobs on eight cores made it slower (load 22: each part of `steps` at ff_hot had had 10 minutes of CPU in 26 minutes, and the run was stopped after 27 minutes). `top`, `drive`, `postart` and `pdown` now step at 10 ps, which gives their 5 ps figures within 0.002 dB, 0.03 % of efficiency, 0.02 % of drive power and 2 % of power-down current, the model's low codes take 10 ns slots and its 64-QAM runs only where evm is judged; the run of 445a834 took 25.4 minutes and 162 core-minutes.
- **The finger form was wrong outside signoff only.** The core's schematic and merged extraction wrote W = n w with nf = n. ngspice without a compatibility mode bins such a device on the total W, which gave +69 to +84 % at Vgs 0.6 V and a 23 times smaller leakage at ff_hot. signoff starts ngspice with ngbehavior=hsa, which bins on W/nf, so the signoff runs had the right on-current but a subthreshold current and leakage 2 to 55 % low, and the thick cascode 3.7 % high at 5 V. Every multi-finger device is now one drawn finger with mult = m = n, which agrees with single fingers within 0.0005 % in both modes (runs/device_form.md, `device_form`).
- **A shorter trim search moved the trim code.** Measuring each step over six periods from 8 ns, in place of nine from 10 ns, would have cut about 12 ns from every transistor run, but at tt it ended on another code (15.961 dBm and 62.8 deg against 15.956 dBm and 60.4 deg), so the search kept its timing.

## Envelope model

- **The model went NaN at zero envelope.** ngspice found no operating point for pa_env: |V| has no slope at V = 0, so the clamp's derivative was 0/0 there. |V| is now rounded off a millionth of vclamp above zero, in the Verilog-A model and in its Python twin alike.
- **A detuning per bit let the fit wander.** With six free detunings the fit of a mismatch sample moved the base detuning to its bound of 3 and read one step (entry 34) 0.63 dB down. The detuning is now the base plus a share per unit that is on, zero at the top code, where the trim is searched.
- **One phase for the array missed the low codes by 14 degrees.** The single-bit runs read 68 deg at code 1 and 89 deg at codes 8 and 16, because each segment's final inverter has its own delay. Each bit now has its own phase, which the single-bit runs fix.
- **The block runs' low codes had not settled.** In 5 ns slots the array alone at codes 1 to 24 still moved by up to 6 % a period: a step at low codes rings in the centre-tap feed for several periods. Those slots are now 12 ns, and the PO's own slots 25 to 30 ns, since its supply current creeps for about 20 ns at tt as it settles into free running (11.5 mA after 30 ns, from 15.9 mA).
- **The first lock time constant read 25 % long.** The slope of log |V - V(end)| on one-period phasors gave 2.0 ns for a 1.6 ns exponential, since a one-period window of a decaying carrier leaks its image. tau is now the time to fall by 1/e from a fifth of the step, which the test's exponential gives within 5 %.
- **The model read entry 42 below entry 41 at ss_cold.** Fitted to every row alike, the model put entry 42 (code 40, tail 01) 0.006 dB below entry 41 (code 42, tail 00) at ss_cold, where the transistors give +0.022 dB; the fit's residuals near the clamp are about 0.02 dB. The fit now also holds the rise across each change of tail level (the pairs 41 and 42, 44 and 45, 58 and 59), at five times a row's weight, and reads the array alone at code 42. mono_step_db at ss_cold became +0.020 dB.
- **The model's planted fault hides from EVM.** With segments 3 and 4 crossed at the driver, the model fitted to those block runs still matched the transistors (0.25 dB) and the lookup predistortion still reached 0.5 % EVM, because it picks entries by the model's own amplitudes, which carry the slip. Only the order of the entries shows the slip (mono_step_db -9 dB at entry 15), so the fault is aimed at monotonic_mismatch.

## Decoder

- **The first reset test read unknown outputs.** Its first draft held rst_n and en low from time zero, and the outputs stayed X in Icarus until en rose and a clock loaded them: the registers' clear acts on the falling edge of clear_n, and a level that is low from the start gives no edge. A flip-flop held in reset is cleared in silicon whatever came before, so the testbenches now assert reset from unknown inputs after time zero. Note that the table's default word also turns an unknown request into a known zero in RTL simulation.
