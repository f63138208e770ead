# Design notes

Each entry is a failure met while the first cut was built, with its cause and the fix. Figures name the bench and corner that gave them. Runs before the drawn core are on the schematic with estimated wire loads; from the drawn core on, the core is simulated from its extraction.

## LNTA

**Bias replica ratio.** A 140:1 replica gave 5.9 mA instead of 7 mA. The diode replica sits at VDS = VGS (about 0.63 V) while M1 sees about 0.49 V, so each M1 finger carries less than the replica. M1 was widened to 168 replica fingers, which gives 7.05 mA (lnta_block, tt).

**Input match from the textbook formula.** The first Lg estimate (about 2.5 nH) left Zin near 44 - j22 ohm, because it ignored Cdc in series with Cgs and the pad and ESD load. Lg and Ls were tuned in simulation, and Cdc was raised to 10 pF to keep Lg and its loss down.

**Match at ff_cold.** With Ls at 1.35 nH, ff_cold had the worst S11 (-15 dB), since a higher gm and lower bcs capacitance raise the real part of Zin. Ls of 1.2 nH with Lg of 5.1 nH centres the match.

**M1 headroom at ss_cold.** With M2 at 196 um, M1 kept only 0.12 V above VDSAT, because M2's VGS sets M1's VDS with its gate at vdd. M2 was widened to 336 um, which gives 0.16 V.

**Balun transfer above the plan.** The tuned primary steps the drain current up into the secondary, so the transfer from drain to load is 1.10 rather than the plan's 0.7. Gain sits about 4 dB above its budget (gain, tt), and blocker current into the mixers rises by the same amount, which the linearity model must carry.

## LO driver and mixer

**LO driver too slow at ss_hot.** With a 6/3 um first stage into a 30/15 um output stage, the driver output peaked at 0.67 V within the 117 ps pulse at ss_hot, the switch gates at 1.11 V and the switches' VGS at 0.75 V, and the gain fell to 28.7 dB against 35.1 dB at tt (gain and dcop, ss_hot). The first stage was the bottleneck at a fan-out of 5. A 12/6 um first stage (fan-out 2.5) brings the driver to the rail and the gate peak to 1.36 V at ss_hot, and holds it at 1.55 V at ff_cold, for 0.5 mW more over the four drivers at tt.

**Rb value.** rhigh at 0.5 um by 6.7 um measured 22 kohm at tt and 31 kohm at ss_cold. It was shortened to 6.1 um for 20 kohm at tt.

## TIA

**Start-up lock-up.** With the CMFB's reference-side current sent to ground, so that the CMFB could only cut the first-stage sink current, the operating point itself settled with the outputs 800 mV above vcm. With the input pair off nothing raised the first-stage outputs. The CMFB reference half now drives its current straight into the first-stage outputs and the sense half sets the NMOS sinks, so with the outputs high the sinks lose their gate while the injected current remains and the first stage rises.

**Input pair length.** A 0.13 um PMOS has about 50 mV more threshold than a 0.3 um one in this PDK. The pair is 0.3 um long, which keeps 0.227 V of tail VSD at ss_cold.

**Over-compensation.** 8 pF with 200 ohm gave about 85 degrees with a 29 MHz crossover. 4 pF with 420 ohm keeps about 86 degrees and reaches 56 MHz (tia_loop, tt).

**Input impedance above the plan.** The TIA input measures 31 to 37 ohm differential at 100 MHz and 22 to 26 ohm at 200 MHz over the corners, against the plan's 5 ohm. C_in of 30 pF alone is 53 ohm at 100 MHz, and the op-amp loop has crossed over by then, so 5 ohm would need an op-amp gain-bandwidth near 1 GHz or about ten times the C_in. This is left for the IM3 model to size, since it sets how much blocker voltage reaches the switches.

## Bias and trim DAC

**Mirror ratios.** The TIA sinks came out 34% high because a 5 um-finger diode fed 2.5 um-finger outputs, and narrow-width effects broke the ratio. Every reference and mirror device is now built from the same unit. Channel-length modulation then left them 5 to 13% high, since the NMOS diode sits at 0.35 V and the TIA's PMOS diode at 0.6 to 0.87 V. NMOS units of 5 um by 4 um leave 3 to 6%.

**V-to-I reference offset.** The DAC reference read 1.5 to 1.8% low because its mirror diode and the amplifier output sat at different drain voltages. A 4 um mirror length brings it to 0.7 to 1.2%, and the DAC resistors were then set for exactly 0.5 mV at tt.

**Replica threshold.** With its drain at vdd the replica read about 35 mV below a switch at small VDS, from DIBL at 0.13 um. The replica is diode-connected, so its difference from a switch is the body effect alone (about 25 mV at tt).

**Start-up without its kick device.** With the kick device removed the bias still starts at tt by leakage, but at ss_cold it never starts: the end current is 0.24 nA, and a settle time measured against the end value alone would have passed. The startup bench therefore compares the end current with the operating point seeded onto the working state.

**DAC step follows the supply.** The unit current is VDD/6 over an rppd resistor, so the step is 0.445 mV at 1.08 V and 0.548 mV at 1.32 V and holds over process and temperature. A code searched at typical and held at another supply keeps about 90% of its correction. The dcop row on the step scales it to 1.2 V.

**Reference current at ss_cold.** The constant-gm reference falls to 15.8 uA at ss_cold (wcs resistors), and every mirrored current follows it, so the LNTA runs near 4.5 mA there.

**Gate bias over temperature and supply.** vgb was first VDD/6 plus the VGS of a diode-connected replica switch. The replica's threshold is highest for a slow NMOS at -30 C, and the coupled LO swing rides on vgb in proportion to vdd_lo, so at ss, -30 C and 1.32 V the gates peaked at 1.686 V against the 1.6 V row, although no locked corner showed it (`make crossed` on revision 06fb724). At 1.32 V the peak stands 0.97 to 0.98 V above vgb at every cold corner, so vgb had to fall about 90 mV there while holding its value at ss_hot, where the switches have the least overdrive and set the worst IIP3. No fraction of the supply does both, because ss_hot runs at 1.08 V. The replica's source now sits on one reference unit (3.1 uA at tt) through a 54 kohm rppd resistor. The constant-gm current through a resistor of the same kind rises with temperature as the mobility falls, which cancels most of the replica threshold's fall, and it does not follow the supply. vgb then reads 0.604 V at ss_hot (0.597 V before), 0.603 V at ss_cold_high (0.707 V), 0.587 V at ss_cold (0.660 V), 0.561 V at tt (0.603 V) and 0.521 V at ff_cold (0.611 V), from an operating point of the receiver at each corner on revision 3fe208c. The dcop bench gives a gate peak of 1.585 V at ss_cold_high, 1.563 V at sf_cold_high_wcs and 1.467 V at ff_cold, and the model bench an IIP3 of -4.39 dBm at ss_hot against -4.59 dBm before (`signoff sim` on the same revision). Holding the replica's source at VDD/12 in place of VDD/6, the first trial, met the peak but cost 1.5 dB of gain and 0.1 V of switch VGS at ss_hot. With bcs resistors the reference current through the resistor is largest, so `make crossed` now also runs ss with bcs at -30 C and 85 C and 1.32 V.

## Benches

**Frozen noise at the baseband output.** The first noise estimate read 10.6 dB at tt, with F_rf = 10.4 taken at the TIA output at 2.14 GHz. At that frequency the output carries almost no signal and the op-amp's own high-frequency noise, which the running mixer never converts to baseband. F_rf is now taken at the mixer's rf port, where it is 1.53 (noise, tt).

**Conversion gain of the noise deck.** Referred through the current that the rf side drives into the frozen mixer, the deck's conversion gain is 33.6 dB against 35.1 dB from the transient (noise and gain, tt). The frozen switches have VGS of 0.76 V against a running peak near 1.06 V, so their on-resistance is about twice the running value, and the frozen mixer presents 113 ohm differential. The short-circuit current of the rf side gives 37.0 dB, an upper bound. The estimate uses the lower gain, so it errs high. At ss_hot and ss_cold the frozen gate is only about 0.17 V above threshold, the frozen mixer presents 230 to 280 ohm, and the deck's gain reads 3.5 and 5.1 dB below the transient's, which puts the estimate at 6.5 and 6.1 dB against 2.9 to 3.6 dB at the fast and typical corners. A better referral needs the running switch current, which a frozen deck does not have.

**ngspice control language.** `alter` does not expand `$&` references, and `let` sees only the current plot. The first dcop run therefore never asserted freeze and read 0.2 V on the frozen gates. Values now pass between runs as variables, and `alter` takes a vector of the current plot. Vectors named a, b, c or d also shadow nodes of those names in `v()`, so the Tian terms are named ta to td. Corner parameters such as `{vdd}` are not expanded inside `.control`, which voided the first run of `core_block`, so it takes the supply from the average of v(vdd_lo).

**No-tone window during start-up.** The gain bench took its no-tone output 50 to 100 LO periods after the LO started, while the coupling capacitors and the TIA were still settling. On the symmetric schematic that output is near zero at any time, so the error did not show. A run at ss_cold with trim codes 31 on I and 0 on Q, so that the offset is not zero by symmetry, and with the tone off for 1.2 us showed the no-tone average within 40 uV (0.1% of the tone's output) of its value at 1.2 us from 300 periods on. The no-tone window is now 300 to 350 periods, the tone starts at 350 and settles for 600 periods, and its window is 950 to 1050 periods. A 10 ps step in place of 5 ps saved a third of the CPU time but read the gain 0.12 dB low at ss_cold, so the step stays at 5 ps.

**Transient operating point at ss_cold.** Since the common-mode capacitors were added to the LNTA, the frozen-state operating point at ss_cold did not converge by gmin or source stepping, and ngspice reached it by its transient fallback (dcop, noise, s11, tia_loop and tia_restart, which signoff reports as a note). The capacitors carry no DC current, so the solution is the same circuit's, and every row at ss_cold was met with figures close to the first release's. With the extracted core (revision 6c7217b) dcop, noise, s11 and tia_loop converge by gmin stepping again, and only tia_restart at ss_cold still falls back. A nodeset has not been tried.

**Restart without its hold.** The restart bench first held the TIA nodes at the supply with `.ic`. At ss_cold, and at the crossed corners with a slow NMOS at -30 C, ngspice reaches the initial solution only through its transient fallback, which drops `.ic`, so the outputs started 3.5 to 4.1 mV from vcm and the row was met without a recovery (`make crossed` on revision 06fb724). The eight baseband nodes (both TIAs' inputs and outputs) are now held at vdd_bb through 1 ohm that fades out between 1 and 2 ns, so the hold is part of the circuit in every initial solution. An ideal switch opening at 1 ns stopped one run on a too small time step. The bench prints how far the nearer TIA's outputs start from vcm (`tia_restart.start_v`), which a project row holds at 0.5 V or more, and the runs on revision 3fe208c read 0.663 V at ss_cold, 0.671 V at ss_hot, 0.717 V at tt and 0.749 V at ff_cold, each back within 10 mV of vcm after 20 to 30 ns (`signoff sim`).

**Noise with a short save list.** ngspice stops .noise with "no data saved" under a restricted save list, so the noise runs save everything.

## Mismatch

**Switch imbalance above the plan.** The plan took 1.7 mV of threshold sigma per switch. The kit also draws each instance's width and length once, without area scaling, so a switch's conductance varies by about 0.65% and a quad's gate offset, (S1 + S4) against (S2 + S3), is 2.8 mV rms over the 20 quads of the mismatch bench's 10 seeds at tt (signoff sim on revision c834a7e). The worst quad (seed 10, mixer Q) reads -5.53 mV, which needs about code 27 and leaves about 2 mV of the DAC's -8 to +7.5 mV range. The LNTA's later capacitors change the order of the draws, and the CI run of revision aadaca0 reads 2.39 mV rms with -5.35 mV worst.

**Switch on-resistance.** The mixer's comment gave 8 ohm per switch. The mismatch bench measures 41.7 mS (24 ohm) at the running gate level of 1.43 V with the channel at vcm (tt), so the comment was corrected. No figure moves, because the gain was set in simulation.

**Mixer gate level in a static bench.** The AC coupling centres the 25% gate waveform on vgb, so its high plateau sits three quarters of the coupled swing above vgb. The LO-running transient at tt shows the plateau rising from 1.40 to 1.46 V, and the mismatch bench sets every gate to vgb + 0.75 x 0.92 x VDD (1.43 V at tt), its middle.

**Matched devices as separate instances.** Copies made with m share one mismatch draw, scaled to the instance's whole area. The mixer switches, the TIA input pairs, the CMFB reference pair, and in each DAC the 32 unit sources, the 11 steering switches and the two load resistors are separate instances with m = 1. The TIA sinks (m = 11) and loads (m = 104) are one instance per side, so each side draws once with the sigma of its whole area, which is right for threshold and mobility. The kit's width and length draws are not scaled by m, so those two sides read slightly more mismatch than their area gives. The tail, the bias diodes and the DAC reference mirror are shared by both sides and move no offset.

**Results across operating points.** `let` sees only the current plot, so the mismatch deck keeps its results in the constant plot, which every later op can read.

## I/Q coupling of the trim

**Each DAC moved the other path's IM2 more than its own.** With two tones 190 and 195 MHz below the LO at -30 dBm each, and no mismatch, DAC I moved the I output's IM2 by 3.91 uV per code and the Q output's by 6.45 uV per code, and DAC Q the reverse with the opposite sign (`make trim_coupling` on revision 236887f, tt, in `doc/trim_coupling.md`). Alternating per-path searches on that map diverge, because one pass multiplies the error by 2.7.

**Cause.** A trim offset makes the two switches that conduct in one phase unequal, so the blocker current that flows through them in series raises a common-mode voltage at rf_p and rf_n. The RF nodes had no low common-mode impedance of their own, since the balun centre tap reached vcm through 20 kohm only and each node carried only its switch junctions and wiring. That voltage therefore outlasted the phase and modulated the switches of the next mixer, which turned one path's imbalance into the other path's IM2. Runs at codes (24, 16) on copies of the cells, windows 400 to 600 ns, showed it (cross over own effect):

| change | own (uV per code) | cross (uV per code) | ratio |
|---|---|---|---|
| first release | 3.91 | 6.30 | 1.61 |
| 5 pF from the centre tap to ground | 2.36 | 1.65 | 0.70 |
| 10 pF at the centre tap | 2.24 | 1.39 | 0.62 |
| 20 pF at the centre tap | 2.10 | 1.27 | 0.60 |
| 20 pF at the centre tap, at codes (16, 24) | 2.02 | 1.17 | 0.58 |
| 0.2 pF more at each RF node | 4.14 | 3.26 | 0.79 |
| 0.6 pF more at each RF node | 5.05 | 0.54 | 0.11 |
| 20 pF at the centre tap and 0.2 pF more at each RF node | 2.55 | 0.89 | 0.35 |
| 20 pF at the centre tap and 0.6 pF more at each RF node | 3.28 | 0.05 | 0.02 |

The first release's figure comes from the 800 ns run that confirmed the settling. The centre-tap capacitor alone levels off near 0.6, because the balun halves' common-mode inductance and Cs stand between it and the switches. Capacitance right at the RF nodes acts at the phase changes and carries the rest. The review of the first release (Design review of the architecture, F5) found that Cs cut to 2 pF doubled the own effect and left the cross effect near 6.9 uV per code. That is consistent with this cause, since a smaller Cs gives the common mode no new path.

**Fix.** 20 pF from the centre tap to ground and 0.3 pF of MIM from each RF node to ground, both in the LNTA cell. The centre-tap capacitor carries no differential current. The RF node capacitors take a little of the signal current, and the noise estimate at ss_hot moved from 6.54 to 5.75 dB and the worst S11 at ss_cold from -14.95 to -15.25 dB with both in place (noise and s11, signoff sim at those corners). With the fix the own effect is 2.56 uV per code and the cross effect 0.61 to 0.62 uV per code, a worst ratio of 0.24 against 1.65 before (`make trim_coupling` on revision 7083750, tt, in `doc/trim_coupling.md`).

**Unsettled windows.** A first set of runs with the window ending at 400 ns read the own effect of the first release as 10.7 uV per code instead of 3.9, because the IM2 was still settling after the tones started at time zero. Those runs (the centre-tap, RF-node and C_in trials, a gate bias moved by 50 mV either way, and separate RF nodes with their own Cs for each mixer) were discarded, and every figure above comes from windows that start at 400 ns.

## Drawn core

The core is drawn by `layout/core.py` from the kit's PCells. The eight switches sit in one row in the order I1 Q1 I2 Q2 Q3 I3 Q4 I4, so I and Q share a centroid, and within each mixer S1 with S4 shares one with S2 with S3. A short dummy closes each end and a substrate tie surrounds the row. rf_p runs on a Metal3 and Metal4 bus above the row and rf_n on its mirror image below, each switch taking rf on its ten inner strips, so both RF nets reach every switch by mirrored routes. Beyond these lie a second bus of the other RF net and the baseband buses, which join their counterparts outside the ring. Each driver (`layout/lo_driver.py`) sits over or under the middle of its two switches with its two gate routes mirrored about its axis, two drivers above the row and two below. The drawn core's own rows (`signoff/core.toml`) are the LO swing at every gate and its spread across the eight gates, loaded as in the chain.

**Extraction finger by finger.** Magic writes each finger as a device of its own, 292 devices for the core's 49 transistors. A 100 ns run of the two-tone trim deck (the whole chain) at tt took 220 s of ngspice user time with the mixer and drivers split into fingers, against 110 s with the schematic's devices, so every transient of the chain would have taken about twice as long. The netlist that is simulated is Magic's with the fingers of each transistor joined again (`tarmix/pex.py`, run by `make layout`). It keeps the junction areas and perimeters that Magic found and every wiring capacitance, and signoff compares it with the schematic and with Magic's capacitance. Joining also keeps one mismatch draw per transistor, as in the schematic. `signoff extract` on a configuration that names its own netlist returns that netlist, so Magic's netlist comes from `layout/extract.toml`, which does not.

**IM2 offset from the drawn gates.** The first drawn core (revision ca42bdb) read an IM2 of 14.9 uV at I and 10.9 uV at Q with both DACs at mid-scale (`make trim_coupling`, tt), about 6 and 4 codes of the own effect, against under 1 uV on the schematic. Each switch had one gate strap, on its driver's side, and the source and drain strips that crossed it were rf on some switches and baseband on others. The gate routes also crossed the rf bus of their own side only. In mixer I the gates of S1 and S4 then coupled 1.9 fF to their own rf net and 0.05 fF to the other, and those of S2 and S3 1.0 and 0.4 fF, which lets the blockers move the two pairs' gate voltages unequally. Every switch now has a strap on both sides, so the rf strips cross one and the baseband strips the other, and each rf net runs a second bus on the far side beyond the other net's, so every gate route crosses both. The pairs now differ by 0.2 fF, and the mid-scale IM2 is 3.6 uV on both paths (revision 3dad650). Each RF node then carried 129 fF of wiring in place of 81 fF.

**Substrate ring corners.** The ring's four sides were first separate tie cells that touched only at the corners, which the DRC deck refused as notches (Act.a, Act.b, pSD.a). The side ties now run the ring's full height.

**Large via arrays.** The via arrays along the RF buses broke V3.b1, which asks for a wider space in arrays of more than three by three. Every via array is now drawn at 0.30 um space.

**Metal1 space between the switch strips.** The source and drain strips over the switches' fingers were drawn 0.31 um wide at the PCell's 0.51 um finger pitch, so two lines wider than 0.3 um stood 0.20 um apart over their 2 um run, under the 0.22 um of M1.e, at each of the 160 gaps. The kit's KLayout deck, which signoff's drc runs, separates Metal1 from its own parts wider than 0.3 um, and that reports a wide line beside a narrower one but not two wide lines (seen on a test layout of both pairs through the kit's `run_drc.py`, run by hand on 2026-12-24 and not kept). The strips are now 0.29 um wide and 0.22 um apart, and `tarmix/layout_rules.py` measures M1.e on the drawn core in the Python tests. Each RF node carries 125 fF of wiring in place of 129 fF, and each baseband node about 2 fF less (`make layout` on revisions 34c8ca7 and 9208194).

## Run times

The gain transient is the longest run. Each corner was timed on revision e9fd161 with `signoff sim signoff/tarmix.toml gain --corner CORNER`, one ngspice thread, user time.

| corner | CPU time |
|---|---|
| tt | 6 min 53 s |
| ss_hot | 6 min 18 s |
| ss_cold | 6 min 49 s |
| ff_cold | 7 min 33 s |

reltol of 1e-4 took 10 min 34 s at tt for a gain 0.01 dB away, so the gain bench runs at 1e-3 with Gear integration. On the machine of the second release the same first-release gain deck took 15 min 38 s at tt and 14 min 57 s at ss_cold, about 2.3 times as long. With the settled no-tone window the deck simulates 1050 LO periods in place of 800 and took 21 min 33 s at tt and 20 min 47 s at ss_cold there (`/usr/bin/time` on `signoff sim`), which corresponds to about 9.5 minutes on the first machine. A whole `.ci/run` of revision 1e2e562 in a fresh clone with an empty HOME took 7 min 12 s on 8 cores (430 s for pytest and `signoff run`, 49 CPU minutes in all). Earlier revisions took 7 min 45 s (cb78e1f) and 9 min 4 s.

The `.ci/run` of revision aadaca0 in a fresh clone with an empty HOME took 27 min 0 s of wall time on the 8 cores of the second release's machine, and 149 CPU minutes (the shell's `times` for every process it waited for). The four gain transients run side by side and set most of it.

The `.ci/run` of revision 6c7217b, the first with the drawn core, took 8 min 58 s of wall time (538 s) and 59 CPU minutes on the 8 cores of this release's machine, in a fresh clone with an empty HOME. That covers pytest, the layout with Magic's extraction, and both configurations side by side. On the same machine `signoff sim signoff/tarmix.toml gain --corner tt` on the extracted core took under 10 minutes of wall time, with two other ngspice runs beside it. The `.ci/run` of revision 23f72b8, whose drawing code was reorganised with the same geometry, gave the same figures in 10 min 49 s of wall time (649 s) and 70 CPU minutes on the same machine.

## Model

The model (`tarmix/model.py`) solves the mixer as a periodically time-varying network on a 5 MHz grid with ten LO sidebands either side, and finds distortion by harmonic balance from the DC sweeps of the nonlinear devices. Its block runs are decks in `benches/model/`, each the whole receiver with the LO static and the nodes of one device held by sources (`op`, `switch`, `lnta`, `tia`, `ac`) or with the LO running for the gate waveforms (`gate`). They run at the bench's own corner and seed, about 2 minutes of one core.

**Threads of the linear algebra.** The first model took 168 s to invert the 428 network matrices of 102 by 102, against 0.27 s with one thread. numpy's OpenBLAS started a thread per core on a machine whose cores were all busy with ngspice. `tarmix/__init__.py` now sets one thread before numpy is loaded.

**Split log lines.** ngspice writes its notes to stderr, and with both streams in one file a note could land inside a printed value (`vg_qn` and `_29 = ...` on two lines), which the reader rightly refused. The runner keeps stderr in a file of its own and checks both for errors.

**Vectors lost between analyses.** The sweep limits of the switch deck were first made in the plot of its operating point and were gone once the first DC sweep had made its own plot. They are now made in the constant plot, which every later plot reads.

**DC sweeps that stalled.** The LNTA and TIA sweeps at reltol 1e-6 and abstol 1e-15 fell back to a transient operating point at most points and stopped on a too small time step in the bias block's buffers. They run at reltol 1e-5 with the default abstol, and the switch deck, whose forced nodes leave nothing to converge, keeps the tighter setting.

**Sidebands.** With eight LO sidebands the IM3 product read 0.7 dB lower than with ten or eleven, which agreed within 0.03 dB, and the conversion gain moved under 0.01 dB. The IM2 cross effect of one DAC on the other path is small against the own effect at every truncation (under 0.07) but changed sign between eight and eleven sidebands, so its sign is not a result of the model. Ten sidebands are used.

**Gate waveform drift.** The gate waveforms come from the last LO period of a 4 ns run, while their mean still settles with Rb and Cc (15 ns at tt). The mean is replaced by the DAC's output, and the drift over the period, taken from the period before, is subtracted as a ramp.

**Switch current split.** Each switch's channel current is taken as t(vg, vd) - t(vg, vs), from one sweep of the drain with the source held at vcm. With the source 0.1 V up, the split is off by up to 9.8% of the largest current at tt and 14.5% at ss_cold over drain swings of 0.3 V (printed as `model.switch_split_error_pct`). The IIP3 of the model still agrees with the transistors within about 1 dB at tt (`doc/iip3_record.md`).

**Planted fault.** Three slips were tried first as the model's planted fault, each in a scratch copy with the model bench at tt. The TIA's input capacitor at a hundredth of its size moved IIP3 from +0.9 to -1.7 dBm, the LNTA's degeneration coil at a tenth to -4.1 dBm, and the LNTA's cascode at a tenth of its width to -2.0 dBm. None fails the specification's -10 dBm, because the switches set the IIP3 and the LNTA and TIA have margin. The planted slip gives the feedback capacitors the Miller capacitors' size, which moves the model's baseband pole from 3.9 to 23 MHz and fails the pole row.

**Trim bench time.** The trim bench builds the model four times for every seed, once at tt to search and once at each other corner to hold the code, so ten seeds take about 40 builds. The first DC grids (20,000 points in the switch table alone, each an operating point of the whole receiver) took 190 s for the switch deck. The grids were made coarser where the model's figures did not move (the switch table 81 by 31 points, the TIA output stages 13 by 11, the LNTA 41 by 11), and each AC source became one analysis from DC with the mixer ports held at their operating point, in place of two with ports driven through 1 F, because every analysis recomputes the operating point and at ff_cold that took gmin stepping each time. In a CI run that shared the machine with other simulations, one seed did not finish within the bench's 40 minutes, and the bench now has 60.

## Trim search logic

**Yosys and the return statement.** Yosys's own Verilog reader stopped with a syntax error at the `return` of a function in `rtl/trim_search.sv`. The flow reads the RTL through slang (`SYNTH_HDL_FRONTEND = slang`), and the RTL is unchanged.

**Icarus and enum assignments.** Icarus refused a conditional expression of two enum values assigned to the state register ("requires an explicit cast"). It is written as an if and an else.

**Slow cocotb clock.** cocotb 2.1 drove the clock from Python, and writes that waited for the read-write phase cost about 50 us a clock, so one search took minutes. The testbench uses the simulator's own clock, writes at the falling edge without delay, and follows the trim codes by value change. A clock costs about 17 us and a production search about 6 s.

**Both paths at once.** With a cross effect of 0.25 of the own effect and zeros at 16.5 (I) and 3.5 (Q), a search of both paths at once ended with I 1.5 codes from its zero, because Q's early trial codes moved the zero that I's first decisions saw. Searches of one path at a time in the order I, Q, I, Q reached both zeros, and the trim procedure uses that order.

## Trim at each process

**A residual bound fails slow dies.** The pass rule of the first trim procedure allowed a residual step of at most 30 uV. The step per code is 28.5 to 29.0 uV at tt on the model and 37.2 to 39.0 uV at a slow die's trim condition (ss, wcs, 27 C, 1.2 V), 24 uV at a fast one (trim bench at seeds 1 and 2, revision c69ae4e), so a slow die whose zero lies more than about 0.8 code from its best code failed at that code. The rule now asks that each path's steps at its stored code and at the next code toward its zero have opposite signs, which brackets the zero within one code at any step size (`doc/trim_procedure.md`).

**Two rounds of searches at a fast die.** Searching each process at its own trim condition (the same run) showed that the model's DACs couple the paths strongly away from tt: the cross effect over the own effect is under 0.01 at tt, 0.32 to 0.33 at the slow trim condition and 0.61 at the fast one, with opposite signs on the two paths (at seed 2 fast, own 2.41 and 2.46 mV a code per mW of blocker, cross +1.47 on Q from I and -1.48 on I from Q). Each search is made with the other path where its last search left it, so two rounds (I, Q, I, Q) left seed 2's fast die at code 17 on path I, with its zero at 16.19 on the linear map and below 16 on the model itself: the steps at 17 and 16 were +28.8 and +4.7 uV, and the die failed the pass rule. A successive approximation on the same maps, idealised in a scratch script, gives the RTL's codes within one code and an error that falls by about 0.37 a round; with Q's zero 10 codes from mid-scale two rounds would leave I about 2.2 codes off. Fix: three rounds of searches, and the tester's walk of step 9, which moves a path whose two steps share a sign to the next code (at most four moves). On the same seed the walk moved the fast die to code 16 in one move, and its IIP2 held at ff_cold rose from 57.9 to 59.2 dBm. Why the coupling grows with process on the model was not examined; on transistors it was measured only at tt (0.095).

**A switch fit that never settled.** The drift record of revision 8665999 lost seeds 5 and 7: at one extreme build of each (ff at -30 C and 1.08 V, and tt at -30 C and 1.32 V) the switch mismatch fit ran out of steps. One switch's threshold lay within microvolts of the reference switch's, and the fit chose its points at each step from those whose shifted gate lay inside the reference curve, so an end point went out when the threshold was above zero and came back when it was below, and the threshold swung between +5.2 and -11.4 uV for ever. The points are now chosen once, at the linearised threshold, with 1 mV of reach beyond the curve's ends where its spline extrapolates, and the fit refuses a threshold that settles more than 5 mV beyond them. Over the 800 fits of the 6f0cd99 CI's trim builds and of seeds 1 to 4 of the record, 56 changed, by at most 7.9e-5 in the current factor and 30 uV in the threshold (under 0.06 of a 0.5 mV code). The failing sweeps are kept as a test case (`tests/cases/model/`).

## Records on transistors

**Two-tone windows.** The LO starts at time zero, and the offset it brings to the TIA outputs settles with the TIA pole. Until it has, its slope leaks into a one-period phasor, so in 600 ns runs the window from 200 to 400 ns read 92, 30 and 10% away from the last one at -35, -30 and -25 dBm. The two-tone records run for 800 ns with windows at 400 to 600 and 600 to 800 ns, and a 1600 ns run showed the last window within 0.4% of the settled IM3.

**A slow mode.** With the LO and tones running, vcm and the balun's centre tap still move by about 0.1 mV every 100 ns at 1.4 us. It moves the IM3 by about 0.3% a microsecond, which does not matter to the figures, but its cause was not found.

## Crossed corners

The short benches were run once at eight corners that cross the locked ones (`doc/crossed_corners.md`). Two cases failed, and neither is fixed in this release.

**Gate peak at slow NMOS, -30 C and 1.32 V.** The switch gates peak at 1.686 V at ss and 1.657 V at sf, against the 1.6 V of `switch_gate_peak`. vgb follows the replica switch's threshold, which is highest for slow NMOS at -30 C, and the 1.32 V LO swing rides on it. The locked corners pair the slow process with 1.08 V, so they never showed it. A trial that held the replica's source at VDD/12 in place of VDD/6 brought the peaks to 1.567 and 1.542 V, but cost 1.5 dB of gain at ss_hot (33.04 to 31.51 dB), and it was not applied. The case stands in `signoff/pending`.

**Restart bench at cold slow corners.** The restart bench holds the TIA nodes at the supply with `.ic`, but at ss and sf with -30 C, and at the locked ss_cold, ngspice reaches the initial solution only through its transient fallback, which drops the hold. The outputs then start 3.5 to 4.1 mV from vcm, so the figure there shows no recovery. A trial hold through 1 ohm that fades out between 1 and 2 ns started the outputs 0.66 to 0.79 V away and recovered in 21 to 29 ns. An ideal switch in place of the fade stopped on a too small time step. The case stands in `signoff/pending`.

## Model against transistors on IIP2

**Threshold and current-factor mismatch.** The IIP2 records on transistors (`make iip2` on revision 206091d, `doc/iip2_record.md`) disagree with the model at the searched codes. Seed 2 at codes 6 and 25 reads 52.8 dBm on path I against the model's 64.1, and seed 4 at codes 31 and 15 reads 43.2 dBm against 58.1, worse than its 49.9 dBm untrimmed, so on transistors that code moved path I away from its zero. The model took each switch's mismatch as one gate offset, the shift of its conductance at the running gate level against S1 of mixer I. That lumps the current factor's mismatch into the threshold, and the two make IM2 of different size and sign, because a threshold shift moves the switching instants and a current factor does not. Fitted as two numbers per switch over gates from 1.0 to 1.7 V, g_k(vg) = (1 + b_k) g_1(vg - t_k), with b_k scaling the switch's current and t_k its gate, the same block runs of the trim bench give:

| seed | codes I, Q | transistors I, Q (dBm) | model as built I, Q (dBm) | model with the split I, Q (dBm) |
|---|---|---|---|---|
| 2 | 16, 16 | 63.4, 53.1 | 51.6, 51.2 | 62.7, 53.6 |
| 2 | 6, 25 | 52.8, 65.8 | 64.1, 64.2 | 52.2, 62.9 |
| 4 | 16, 16 | 49.9, 60.3 | 46.1, 77.4 | 54.3, 66.0 |
| 4 | 31, 15 | 43.2, 59.9 | 58.1, 70.0 | 44.6, 62.4 |

With the split every figure lies within 6 dB of the transistors' (the worst 5.7 dB), and the zeros of the two seeds move to codes 15.2 and 23.4 (seed 2) and 9.1 and 17.8 (seed 4), all inside the range. This was first run on the kept block runs with a copy of the model. The datasheet and README still give the trim bench's codes and IIP2 figures of the model as built, and the item stands in `signoff/pending` as `model-mismatch-split`.

**The split as built.** The model carries the split from revision 78423a4 on. `fit_mismatch` in `tarmix/model.py` fits b_k and t_k of each switch to its conductance curve from the switch deck against switch i1, by Gauss-Newton from the linearised form, and `Switch` applies the same pair to the conductance harmonics and to the full channel current of the harmonic balance, so the small-signal network and the residual agree. A fit whose largest miss exceeds 1% of the curve's largest conductance stops the build. Over seeds 1 to 4 at the four corners of the trim bench the largest miss is 0.18% (seed 3, ff_cold). At tt the thresholds lie between -10.1 and +13.3 mV from i1's and the current factors between -2.4% and +4.7%. The trim bench (`signoff sim signoff/tarmix.toml trim --corner tt --samples 4` on revision 78423a4) gives:

| seed | zeros I, Q (codes) | codes I, Q | IIP2 (dBm) | untrimmed (dBm) | held, worst other corner (dBm) | quadrature part alone, I, Q (dBm) |
|---|---|---|---|---|---|---|
| 1 | 10.52, 17.69 | 10, 17 | 72.33 | 57.28 | 53.64 (ss_hot) | 73.06, 94.43 |
| 2 | 15.35, 23.48 | 15, 23 | 63.80 | 53.51 | 51.03 (ss_hot) | 63.89, 65.18 |
| 3 | 16.72, 14.27 | 16, 14 | 73.41 | 66.55 | 55.10 (ss_hot) | 76.69, 73.79 |
| 4 | 9.71, 17.72 | 9, 17 | 70.16 | 55.01 | 49.27 (ss_hot) | 70.60, 73.41 |

The zeros of seed 2 lie within 0.15 codes of those found with the copy, and those of seed 4 within 0.6 codes (I) and 0.1 codes (Q). The same run's block runs at tt, read with this model at the codes of the table above, give 62.8 and 53.5 dBm (seed 2, codes 16, 16), 52.1 and 63.0 dBm (seed 2, codes 6, 25), 55.0 and 66.3 dBm (seed 4, codes 16, 16) and 44.9 and 62.5 dBm (seed 4, codes 31, 15). That is within 0.8 dB of the copy and within 5.9 dB of the transistors, the worst being path Q of seed 4 at mid-scale. Every search ended on the code below its zero, so the in-phase part left at the searched codes is 0.6 to 1.9 uV at the output on every path, always below the zero, and that part alone would leave an IIP2 of 75 to 84 dBm. The quadrature part, 0.2 to 6.7 uV, sets the trimmed figure of seed 2. Held at ss_hot, the code of seed 4 leaves 49.27 dBm, below the 50 dBm of the held row.

The fit and the split add about 13 s of CPU time to a seed, against about 2.5 CPU minutes for each of its four model builds (144 s of wall time for one build at tt with nothing beside it). The run above took 47 min 47 s of wall time and 59 CPU minutes, two samples at a time on a machine shared with other simulations.

**Trim figures after the gate bias change.** With vgb from the reference current (revision 3fe208c on) and the split in the model, the trim bench at all ten seeds gives a trimmed IIP2 of 62.1 dBm at the worst seed (seed 9), 49.7 dBm untrimmed (seed 9), and 51.6 dBm with the code held at the worst other corner (seed 4, ss_hot), so the held-code row is met at every seed. Seeds 1 to 4 ran through `signoff sim signoff/tarmix.toml trim --corner tt --samples 4` on revision 44674e6, seeds 5 and 6 through the same command with ten samples, and seeds 7 to 10 by running the bench's command directly with the header of sample 6 given each seed's `.option seed` line, which is the only line in which signoff's headers of two samples differ. Each DAC code now moves its own path's DC step by 28.5 to 32.6 uV at -20 dBm, against 20.8 to 24.2 uV at seeds 1 to 4 with the earlier gate bias and the same model (revision 78423a4), because the switches run with less overdrive at tt (vgb 0.561 V against 0.603 V).

**Blocker step on transistors.** `make blocker_step` (revision 633e1d9, `doc/blocker_step_record.md`) measured the tester's own figure at seeds 1, 2 and 4. The own effect of each DAC agrees with the model's within 0.6 uV per code (27.9 to 32.0 uV on transistors) and the cross effect is under 0.6 uV per code on both, but the zeros do not agree within one code. Seed 4 path I reads 3.05 on transistors against 9.32 on the model, seed 1 path I 7.42 against 10.41, and seed 4 path Q 15.27 against 18.17, while seed 2 agrees within 1.3 codes. Every large difference puts the transistors' zero below the model's, so the transistors see a positive step of 90 to 190 uV that the model does not carry at those seeds. The switches' threshold and current factor are the model's only mismatch, so a mismatch that the conductance curves at 5 mV across do not show (the switches' junction and overlap capacitances, or the TIA input pairs' offset under the blocker's common-mode swing) is the first suspect, and none has been tried. The same runs also drift by 3.7 to 14.1 uV from the window at 250 to 350 ns to the one at 350 to 450 ns without the blocker, against the 0.5 uV that the record allows. A drift that went on at that rate until the last window would move a zero by up to about 2 codes, which does not account for the 6.3 codes of seed 4. A record with the blocker switched on later is owed. At the codes that the RTL search stores on the transistors' map, (7, 18), (15, 24) and (3, 15), `make iip2` (revision 633e1d9, `doc/iip2_record.md`) reads 75.56, 63.74 and 71.70 dBm on the worse path, so the circuit trims on its own measurement, while the model's codes for seeds 1 and 4 lie 3 and 6 codes from those. Each run took 32 to 33 CPU minutes (nine runs side by side, 62 to 64 minutes of wall time each).

**The blocker step with settled windows.** The record was made again on revision d967c31 (`make blocker_step`, `doc/blocker_step_record.md`) with the blocker switched on at 900 ns in runs of 1400 ns, so its windows without the blocker lie at 700 to 900 ns and its last two at 1200 to 1400 ns. Every run now meets the record's own checks: the largest drift without the blocker is 0.265 uV (0.5 uV allowed) and the largest settling 0.833 uV (2 uV allowed). The zeros moved by at most 0.45 codes from the earlier record: (7.25, 18.08), (15.72, 23.80) and (3.46, 14.85) at seeds 1, 2 and 4. The codes that the search stores on this map are (7, 18), (15, 23) and (3, 14). Each run took 52 to 54 CPU minutes (nine runs side by side with up to five other simulations, 66 to 68 minutes of wall time each).

**The model's zeros against the blocker step.** The model's zeros at those seeds, (10.41, 18.20), (16.47, 22.87) and (9.32, 18.17) (trim bench of the fresh-clone CI of revision c4daa06, and the same in that of revision 6f0cd99), still lie up to 5.86 codes from the transistors' (seed 4, path I), against the one code asked. Each DAC's own effect agrees within 4.1% (27.7 to 31.8 uV per code on transistors, 28.5 to 32.6 on the model), so the gap is a step that one side carries at every code: at codes (16, 16) the transistors read more than the model by +84 and +9 uV (seed 1, I and Q), +26 and -18 uV (seed 2) and +172 and +110 uV (seed 4). Six attempts at the cause were made on the kept block runs of that CI (tt, the sign-off's mismatch of each seed) and on transistor runs of the two-tone deck with the extracted core; none found it, and the model is unchanged.

1. *Each switch from its own sweep.* The model draws every switch as switch i1 scaled by its current factor and shifted by its threshold, fitted at 5 mV across. A copy of the switch deck swept all eight switches over gate and drain (the sweep that i1 has), and a copy of the model used each switch's own table in place of the scaled i1. The zeros moved to (11.49, 18.07), (15.61, 22.83) and (11.45, 18.19): seed 2 by under one code towards the transistors, seeds 1 and 4 by 1.1 and 2.1 codes away from them. The split of the mismatch into two numbers is therefore not what the model misses.
2. *The record's own drift.* The settled record above moved the transistors' zeros by at most 0.45 codes, so the drift of the first record does not explain the gap.
3. *Without mismatch.* One blocker-step run at tt without mismatch on the cells of revision d967c31 (codes 16, 16, blocker at 450 ns in an 850 ns run) reads +38.4 and +21.1 uV on transistors, against +25.9 and +16.2 uV on the model built without mismatch in the fresh-clone CI of revision c4daa06. The two agree within 0.4 codes, so the gap comes with the mismatch and not from the drawn core or the deck.
4. *The TIA offsets as a running DC state.* The model has no state of the LO running without a signal, while on transistors the outputs with the LO running sit 1.3 to 5.1 mV from zero, 3 to 6 times the static offsets. A copy of the model placed each TIA's static offset as a DC current between its two first-stage outputs, so that the LO-running DC state enters the harmonic balance. It gave the LO-running outputs within about 25% on path I, and moved seed 4 to (3.81, 16.06), within 1.2 codes, but moved seed 1 to (15.33, 14.99) and seed 2 to (8.56, 28.87), 8.1 and 7.2 codes from the transistors. In that copy the step follows the static offset by 0.22 uV per uV, and the transistors show no such dependence at these seeds, so this is not the mechanism either, at least not in that form.
5. *One group's mismatch off.* With mm_ok=0 on the eight switches, and separately on the TIA input pairs, at the header of seed 4, the transistors (850 ns runs as in 3) and the model built from the same netlist read: switches without mismatch +174.5 and +40.5 uV on transistors against +108.0 and -3.9 uV on the model; input pairs without mismatch +498.1 and -168.5 uV against +268.0 and -207.9 uV. Turning a device's mismatch off changes the kit's later draws as well, so these are two further draws rather than the seed's own with one part removed. The gap stays (66 and 44 uV, about 2 and 1.5 codes) when no switch has mismatch, so the missing part is not in the switches alone.
6. *The TIA first stage's own nonlinearity.* The model's input-pair table holds the first-stage outputs (d1) at their operating point, and the blocker's beat swings them by tens of mV. A copy of the TIA deck swept each TIA's two d1 nodes over 0.2 V (the current of the pair drains, the sinks and the common-mode reference into them), and a copy of the model added that residual at d1. The zeros moved by under 0.03 codes.

The remaining suspects are the parts of the circuit that the model takes as linear around the static operating point while the LO runs: the LO drivers, the gate bias path (rb to the DAC outputs) and the TIA's common-mode loop, and the switches' charge, which the model holds at the static LO's linear capacitances. The tester trims on its own measurement, and at the codes that the search stores on the transistors' map every seed is above +50 dBm on transistors, but the trim bench's codes and figures remain the model's. The item stands in `signoff/pending` as `model-trim-zeros`.

**Frozen draws (seventh attempt).** Attempt 5 failed as a decomposition because the kit draws mismatch in netlist order, so turning one device's mismatch off redraws every later device and makes a new die. From revision f138633 on, `tarmix/frozen.py` reads every drawn value of a sample after one op of the whole receiver (306 devices, 1061 values at each seed) and writes the die with those values explicit, through copies of the kit's own subcircuits whose draws are parameters (`doc/frozen_record.md`). `make frozen` at seeds 1, 2 and 4 on revision f138633 held the frozen die to the sign-off's within 0.0042 uV on the op and DAC figures, 1.1e-9 relative on the LNTA current, 2.4e-10 on the gate waveforms and 2.6e-7 on the AC transfers, against 1 uV and 1e-6. At seed 4 the frozen die's blocker step at codes (16, 16) on transistors reads +383.678 and +40.457 uV against +383.679 and +40.457 uV on the sign-off's die, a difference of 0.001 uV (the steps of `make decompose` run one by one through `python3 -m tarmix.frozen transistors`, `model` and `table` on revision 4098109, section 4098109-extracted of `doc/decomposition_record.md`).

**The gap at seed 4, group by group.** The same runs give the blocker step at codes (16, 16) on transistors (the blocker-step record's deck and windows, 1400 ns, extracted core, tt) and on the model built from the same frozen netlists, with each group of draws at nominal and every other kept, with all of them at nominal, and with each group kept alone. A share is the whole die's step less the step without the group; an alone figure is the group's die less the all-nominal die. In codes, at 30.631 and 31.753 uV a code (the own effects of seed 4 in the blocker-step record of revision d967c31):

| group | share, transistors I, Q | share, model I, Q | transistors less model I, Q | alone, transistors I, Q | alone, model I, Q |
|---|---|---|---|---|---|
| switches' lengths and widths | +12.51, -0.13 | +7.64, -2.50 | +4.87, +2.36 | +12.60, -0.02 | +7.51, -2.51 |
| switches' delvto and factuo | -1.64, -0.68 | -1.74, -0.85 | +0.10, +0.16 | -1.56, -0.65 | -1.68, -0.81 |
| LO drivers | -0.47, +0.13 | +0.01, +0.17 | -0.48, -0.04 | -0.38, -0.04 | +0.01, +0.10 |
| TIA input pairs | +0.39, -0.19 | +0.08, -0.15 | +0.31, -0.04 | +0.41, -0.25 | +0.08, -0.15 |
| rest of each TIA | +0.97, +1.91 | +0.45, +0.97 | +0.52, +0.94 | +0.89, +1.95 | +0.50, +1.06 |
| DACs and bias | +0.55, -0.23 | +0.46, -0.16 | +0.08, -0.07 | +0.05, +0.02 | +0.03, +0.03 |
| LNTA | -0.76, -0.07 | -0.34, +0.12 | -0.42, -0.19 | -0.07, -0.03 | -0.04, -0.03 |
| resistors and capacitors elsewhere | -0.47, -0.29 | -0.46, -0.35 | -0.02, +0.06 | -0.44, -0.28 | -0.46, -0.33 |
| whole die less all-nominal die | +11.27, +0.55 | +6.05, -2.70 | +5.22, +3.25 | | |
| sum of the shares | +11.08, +0.46 | +6.11, -2.73 | | | |
| residual | +0.19, +0.10 | -0.06, +0.03 | | | |

The all-nominal die reads +38.534 and +22.867 uV on transistors against +25.991 and +16.293 uV on the model, 0.41 and 0.21 codes apart, and the whole die +383.678 and +40.457 uV against +211.275 and -69.421 uV, 5.63 and 3.46 codes apart. The residual is under 0.2 codes on both sides, so the groups barely interact, and each knock-out share agrees with its alone run within 0.17 codes on transistors and on the model, except those of the LNTA and of the DACs and bias on transistors (shares -0.76 and +0.55 codes on path I, alone -0.07 and +0.05), which act through the other groups. The switches' lengths and widths carry 4.87 of the 5.63 codes of path I and 2.36 of the 3.46 codes of path Q, and their alone runs give the same, 5.09 and 2.49 codes. The rest of each TIA carries 0.52 and 0.94 codes (alone 0.39 and 0.89), the LO drivers -0.48 and -0.04 (alone -0.39 and -0.14), the input pairs 0.31 and -0.04 (alone 0.33 and -0.10). The LNTA's share differs by -0.42 codes on path I, but its alone runs agree within 0.03 codes, so that part is an interaction with other groups. The switches' delvto and factuo, which the model's split carries, agree within 0.16 codes, and the DACs and bias and the resistors and capacitors within 0.08.

**The mechanism: the switches' length draws.** The width draws of the eight 40 um switches are under 0.02% of their width, so the group's share is that of the lengths, which at seed 4 lie from -2.2% to +3.2% of 130 nm. Path I's two switches into bb_i_p (i1 +3.2%, i4 +2.5%) are both longer than its two into bb_i_n (i2 -2.2%, i3 -0.7%). Attempt 1 gave each switch its own DC table of channel current against gate, drain and source, the whole quasi-static effect of a length draw, and moved seed 4 away from the transistors, so what the model misses is the part of a length draw that is not in the channel current: the switches' charge. A scratch deck of the eight switches alone at their frozen draws (the frozen subcircuits of this die, drain and source at 0.6 V, the gate's AC current at 1 GHz, run by hand and not kept) reads each gate capacitance against switch i1, the model's reference: at a gate of 1.3 V i2 -7.3%, i3 -5.4%, i4 -1.0%, q1 -1.2%, q2 -5.0%, q3 -3.0% and q4 -6.6% (i1 41.95 fF), while the channel conductance moves by -0.97% to -4.7% there and by -0.1% to +1.8% at 1.6 V. A shorter switch thus has less gate capacitance (i2, 5.2% shorter than i1, 7.3% less) and, at the gate levels where the switches conduct most, more conductance, so a length draw moves the charge against the conductance. Path I's two halves differ by about 5.8% of 42 fF. Path Q's halves are balanced by output (q1 and q4 into bb_q_p, q2 and q3 into bb_q_n) and differ by RF side (q1 and q3 on rf_p are the longer), so how the charge turns into each path's step is not read from this table. The model holds every capacitance of the mixer at the static LO's linear values from the AC runs, and its harmonic balance carries only the switches' channel current, so a charge that differs between the two switches of a half and moves with the gate is rectified by the blocker on transistors and not on the model. The knock-out and the alone runs agree on the group; the charge within it is named from attempt 1 and from the device-alone capacitances, and is shown on the model only when the next model carries it. The second suspect, the switches' DC state with the LO running, is not what the table shows: its parts that the model lacks (the TIA's output stages and common-mode loop in the rest of each TIA, the LO drivers) carry at most 0.94 codes.

**Cost of the mechanism in a build.** Each switch's charges (gate, drain and source) against gate, drain and source, swept on the switch alone at its frozen draws: a DC sweep of one 40 um switch over 1,271 points with the kit model's capacitances took 0.2 CPU seconds in a scratch run, so the eight take about 2 CPU seconds, against the 38.5 s of the switch deck on the whole receiver. In the harmonic balance the charge adds, for each switch, the time derivative of the part of q(x0 + x) that the linear network leaves out, on the same time grid and at the same nodes as the channel current's residual; that is about as much work as the current's residual, and one DC step of the model, every device's residual included, takes 3.9 s. The mechanism would therefore cost about 5 to 10 CPU seconds a build, inside the 30 s allowed, and needs no transient of the whole receiver (about 18 CPU minutes a build).

**Run times.** The 19 transistor runs ran in two waves of eleven and eight, one thread each, with two model builds beside them on 8 cores: 59 to 62 CPU minutes and 87 to 92 minutes of wall time each in the first wave, and 67 to 69 CPU minutes and 74 to 76 minutes in the second. Every run started from its own operating point: each variant is a new die, and only the sign-off's die had a settled run before, which was run again to compare with the frozen die. Every run meets the record's checks (settling at most 0.75 uV, drift at most 0.20 uV). The 19 model builds took 2 hours 17 minutes of wall time, two at a time beside those runs.

**The kit model's capacitance outputs.** The PSP operating-point output cgg of switch i1 at a gate of 1.3 V read 16.9 fF, against 41.95 fF from the AC current of the same gate, and its relative differences between switches were about 2.5 times those of the AC run. The same op, printed in full for switch i1 of seed 4's sign-off die at a gate of 1.3 V with its channel at the common mode (0.398 V; a scratch deck, not kept), reads cgg 19.3 fF, and beside it the overlap outputs cgsol and cgdol, 12.6 fF each, and lp_cox of 1.29 fF, one finger's Cox W L. So cgg, like cdd, cds, csd and css, is the intrinsic capacitance of the whole device and leaves the overlap out, and the AC current holds both (19.3 + 25.3 = 44.6 fF here; the two were not compared at the same bias). A length draw moves the intrinsic part, which is why its relative differences are larger. The charge of the model below is taken from these intrinsic outputs, and the overlap stays in the AC runs.

**The switches' charge in the model (eighth attempt).** From revision e6bab4b on, the model carries the switches' channel charge (`tarmix/model.py`, its docstring gives the equation). The switch deck's second control block, which `model.py` writes beside the deck with each switch's device named from the netlist (`switch_charge.spice`), sweeps switch i1's gate from 0.1 to 1.7 V and its RF terminal over the common mode +-0.15 V with the kit model's intrinsic capacitances saved (231 points), and each switch's intrinsic gate capacitance over gates of 1.0 to 1.7 V (15 points each). The charge at each terminal is taken to second order in the two terminal voltages, its coefficients against the gate, from i1's sweep and the channel's symmetry; each switch is i1 scaled by a charge factor and shifted by a charge threshold, fitted to its gate capacitance as the conductance's pair is to its conductance (revision 53835c1; see the next paragraph). The harmonic balance adds at each terminal the time derivative of the charge less what the AC runs already hold (the capacitances at the static gate), in the same iteration as the channel current's residual. The AC runs now also read each gate node, and each switch's channel current is taken at its LO waveform plus that node's signal, which reaches the gate through the static network (the switch's capacitances, Cc and the LO driver). At seed 4 the charge factors were -17.0% (i2), -12.4% (i3), -2.2% (i4), -2.7% (q1), -11.5% (q2), -6.7% (q3) and -15.2% (q4) against i1 in the first cut, so a shorter switch has less charge, as the decomposition found.

**A charge fit that stopped the drift record.** The first cut (revision e6bab4b) fitted only the charge factor, with the gate shifted by the conductance's threshold. In the drift record's builds at ss, -30 C and 1.32 V the gate capacitance then departed 1.2 to 1.6% from its fit, over the 1% that the fit allows, and four of the first five seeds stopped; at tt at -30 C and 1.32 V it reached 0.97%. The conductance's threshold carries a length draw's mobility and series resistance as well as its charge, so the two thresholds differ by a few millivolts. Fix: the charge takes its own threshold, fitted with its factor by the conductance's fit (revision 53835c1). Over every build that those runs left (the drift record's five seeds at every condition and the model-zero builds) the largest misfit is then 0.19%. At seed 4 the blocker step at codes (16, 16) moved by under 0.1 uV (+221.85 and -63.79 uV against +221.77 and -63.85 uV on the kept block runs below).

It does not close the gap. On the kept block runs of seed 4's sign-off die (the frozen netlist's sign_off variant of revision 4098109 with the decks of this revision, a scratch script, not kept) the blocker step at codes (16, 16) reads, in uV on paths I and Q:

| model | step I, Q (uV) |
|---|---|
| without the charge and the gate's signal (as before) | +211.28, -69.42 |
| with the charge | +214.21, -67.19 |
| with the gate's signal | +217.17, -65.47 |
| with both (the first cut) | +221.77, -63.85 |
| with both, the charge at its own threshold (as built) | +221.85, -63.79 |
| with both and the charge that the gate's own swing moves with no signal | +209.61, -69.75 |
| with both, the charge ten times its size | +235.53, -45.39 |
| transistors, the same die | +383.68, +40.46 |

So the charge as the kit model gives it, and the gate's signal through the static network, move the step by 10.6 and 5.6 uV of the 172 and 110 uV that the transistors read above the model, about 0.35 and 0.2 codes; even ten times the charge would close a seventh. The charge that each gate's own LO swing moves (Q_0 of the docstring, with the overlap's part) gives the rest of the circuit an LO-rate current with no signal; carried as a source, with the step taken against the same solve without the blocker, it moved the step the other way, and it is left out, as the model solves only the signal about the static op. The decomposition's group is therefore right, but its named mechanism, the charge that a length draw moves, carries under a tenth of the group's share on the model. What else a length draw changes in the switch is its channel current's shape beyond a threshold and a current factor (attempt 1 carried that in full and moved seed 4 away) and the charge's delay (the kit's non-quasi-static model was not tried). The cost of the repair is about 11 CPU seconds of the switch deck (49.6 against 38.4 s of user and system time for the same deck with and without the second block, one after the other on a machine shared with about ten other simulations) and a few seconds of harmonic balance per IM2 map, inside the 30 s allowed.

**The repaired model's zeros against the blocker step.** `make model_zeros` (revision 53835c1, `doc/blocker_step_record.md`) builds the model at each seed and corner through signoff and reads the zeros of its map at the tester's blocker. The transistors' zeros at seeds 1, 2 and 4 are those of the settled record (revision d967c31); seed 3, which no transistor record had used, and seed 4 at tt, -30 C and 1.08 V were recorded with `make blocker_step` on revision 674f934 (`RECORD_CORNER=tt_m30c_1v08` for the second), three runs each, in one wave with `make iip2` below.

| seed, corner | transistors I, Q | model before the repair I, Q | repaired model I, Q | transistors less repaired model (codes) |
|---|---|---|---|---|
| 1, tt | 7.25, 18.08 | 10.41, 18.21 | 9.86, 18.35 | -2.61, -0.27 |
| 2, tt | 15.72, 23.80 | 16.47, 22.87 | 16.16, 23.34 | -0.44, +0.46 |
| 3, tt | 17.52, 16.46 | 17.8, 14.3 | 17.49, 14.67 | +0.03, +1.79 |
| 4, tt | 3.46, 14.85 | 9.32, 18.17 | 8.73, 18.09 | -5.27, -3.24 |
| 4, tt at -30 C, 1.08 V | -1.28, 15.36 | | 3.47, 17.97 | -4.75, -2.61 |

The model before the repair is the trim bench of the fresh-clone CI of revision 856635d (seed 3 to one decimal, as the datasheet gave it). The first cut of the repair (revision e6bab4b) gave the same zeros to the second decimal but seed 4's path I, 8.74. Four of the eight zeros at 27 C lie within one code (seed 1's path Q, both of seed 2 and seed 3's path I); seed 1's path I, seed 3's path Q and both of seed 4 do not, and neither does seed 4 at the cold corner. The repair moved seeds 1 and 4 on path I by 0.55 and 0.59 codes toward the transistors. Seed 3's record meets its drift check (0.065 uV at most) but not its settling check: two of its runs settle by 2.404 and 2.164 uV over the last 200 ns on path I, against the 2 uV allowed, which is under 0.1 code at 30 uV a code; the record marks the section as failed, and its figures are used here with that noted. Seed 4's cold record meets both (0.353 and 0.208 uV). Each DAC's own effect there is 38.7 and 40.9 uV a code on transistors (36.9 and 39.0 on the model).

From 27 C and 1.2 V to -30 C and 1.08 V, seed 4's zero of path I moves by -4.74 codes on transistors and by -5.26 codes on the model, and that of path Q by +0.51 and -0.12. So the model follows the transistors' drift of the zero within about half a code on path I, and what it misses at seed 4 is the offset it has at every condition. At the codes that the tester's search stores on the transistors' map at 27 C, (3, 14), `make iip2` at the cold corner (revision 674f934, `RECORD_CORNER=tt_m30c_1v08`, `doc/iip2_record.md`) reads 52.18 dBm on path I and 63.62 dBm on path Q on transistors, against 71.43 dBm at 27 C (revision d967c31). The repaired model at the same codes and corner reads 64.85 dBm on path I and 54.00 dBm on path Q, so 54.00 dBm on its worse path, and at 27 C 54.64 dBm (path I; a scratch script on the block runs that `make model_zeros` of revision 53835c1 left for seed 4 at each corner, with the DAC run again at codes 3 and 14). The worse path differs because the model's zero of path I lies 4.75 codes above the transistors'. On transistors the die of seed 4 trimmed at 27 C thus keeps 52.2 dBm at the cold corner, above the +50 dBm of the drift row.

The runs of the wave: the six blocker-step runs took 58 to 60 CPU minutes each and 99 to 109 minutes of wall time, and the IIP2 record's gain run 35 and its two-tone run 33 CPU minutes (54 and 61 minutes of wall time), one thread each, with model builds and the drift record beside them on 8 cores.

**The drift row on the repaired model (first recorded attempt).** The trim bench's command, run directly at seed 4 on revision e6bab4b (the first cut) with the header of the drift record's sample 4, reads the drift row at 48.44 dBm (ss_cold), against 48.77 dBm before the repair, with the typical die trimmed at 70.32 dBm and its codes held at 51.48 dBm (ss_hot). The fresh-clone CI of revision 15d6302, on the repaired model as built, reads the row at 48.405 dBm (seed 4, ss_cold) and 48.901 dBm (seed 8, ss_cold), against 48.769 and 50.4 dBm in the CI of revision 856635d; the other eight seeds lie from 52.02 to 56.61 dBm. The repair of the model is the first of the three attempts owed for this row, and it does not meet it. `make drift` on the repaired model (revision 53835c1, seeds 1 to 4, `doc/drift_record.md`, 190 CPU minutes and 32 minutes of wall time, four seeds side by side with two builds each) gives 48.41 dBm at its worst (seed 4, ss, -30 C and 1.08 V), against 48.77 dBm before the repair, and 55.20, 54.26 and 53.15 dBm at seeds 1 to 3; every process's worst at every seed again lies at -30 C and 1.08 V. The typical process of seed 4 keeps 51.78 dBm there at its codes (8, 18). Seeds 5 to 10 were not run on the repaired model, because a record of ten seeds costs about 520 CPU minutes; the record of revision 8665999 gives them on the model before the repair.

## Run times of this release

The `.ci/run` of revision dd3b5cf in a fresh clone with an empty HOME took 35 min 10 s of wall time (2110 s) and 201 CPU minutes on 8 cores, with SIGNOFF PASS for core and SIGNOFF OPEN for tarmix. For most of it, two or three ngspice runs of `make iip2` shared the machine. It is over the 30 minutes that CI aims at. The trim bench alone builds the model 40 times (four corners for each of ten seeds), about 70 CPU minutes, and the four gain transients take about 50. The run of revision 206091d, with three such runs beside it, took 38 min 0 s and 217 CPU minutes, and gave the same figures.

The `.ci/run` of revision c4daa06, with the gate bias from the reference current and the model's mismatch split, took 68 min 8 s of wall time (4088 s) and 355 CPU minutes on 8 cores in a fresh clone with an empty HOME, with SIGNOFF PASS for core and tarmix. For most of it four ngspice runs of `make iip2` and one other long transient shared the machine, so its time is not that of an idle machine. The signoff spec check of tarmix alone took 3714 s.

The `.ci/run` of revision 6f0cd99 (the blocker-step record with settled windows and a wire load on the gate bias reference) took 58 min 9 s of wall time (3489 s) and 362 CPU minutes (357 user, 5 system) on 8 cores in a fresh clone with an empty HOME, with nothing else running on the machine, and ended SIGNOFF PASS for core and tarmix with the figures of revision c4daa06 to the digits that the README gives. The signoff spec check of tarmix took 2971 s and its fault check 499 s. The run of revision 21ba28c, which changes only documents, the plots and the pending list's text, took 56 min 42 s (3402 s) and 353 CPU minutes (348 user, 5 system) the same way, with the same verdicts and figures.

The `.ci/run` of revision 856635d, the first with the drift row (six model builds and three searches a seed in the trim bench), took 65 min 28 s of wall time (3928 s) and 460 CPU minutes (453 user, 7 system) on 8 cores in a fresh clone with an empty HOME and nothing else on the machine. It ended SIGNOFF PASS for core and SIGNOFF OPEN for tarmix, whose one failing row, iip2_drift, is pending. The signoff spec check of tarmix took 3520 s and its fault check 385 s. Summed over each bench's run folders (first to last file written), the trim bench's ten seeds took 13,326 s of wall time with up to three ngspice runs each, the four gain runs 8,694 s, dcop 1,791 s, the model bench 1,001 s, flow 582 s, logic 456 s and the mismatch bench 396 s; the other benches took under 600 s together. What is left against 150 CPU minutes and 25 minutes: the trim bench's 60 model builds (about 3 CPU minutes each on an idle machine) and its 30 searches of six passes (about a minute each), the four gain transients (about 18 CPU minutes each on an idle machine, more on a full one), and in every build the AC sweeps, the switch and TIA sweeps and the gate transient, which were not cut. At 460 CPU minutes this CI would need about 230 minutes on 2 cores, against the 120 allowed.

The `.ci/run` of revision a8d4e08 (the frozen die and the seed-4 decomposition, which add no bench to CI) took 65 min 56 s of wall time (3956 s) and 437 CPU minutes (429 user, 7 system) on 8 cores in a fresh clone with an empty HOME and nothing else on the machine. SIGNOFF PASS for core, but SIGNOFF FAIL for tarmix: besides the pending iip2_drift, the gain bench at ff_cold had not finished after its 40 minutes, so the rows gain and model_gain had no value there. Its other corners had taken 36 to 40 minutes with CI's other benches beside them, against about 20 CPU minutes at one corner on an idle machine, so 40 minutes was only twice the bench's idle time and the earlier CIs had passed by a margin of a few minutes. The bench's limit is now 75 minutes, over three times its idle time. The signoff spec check of tarmix took 3532 s and its fault check 402 s.

The `.ci/run` of revision 402bad8 (the gain bench's 75-minute limit) took 56 min 54 s of wall time (3414 s by the time of the whole script, 3410 s between the script's own marks) and 412 CPU minutes (406 user, 6 system) on 8 cores in a fresh clone with an empty HOME and nothing else on the machine. It ended SIGNOFF PASS for core and SIGNOFF OPEN for tarmix, whose one failing row, iip2_drift (48.769 dBm), is pending, with every figure as in the CI of revision a8d4e08 (IIP3 -4.436 dBm, IIP2 62.075 dBm, held 51.591 dBm, gain_tt 34.848 dB, NF 5.454 dB) and the gain rows now valued at every corner. The signoff spec check of tarmix took 3076 s and its fault check 312 s.

The `.ci/run` of revision 15d6302 (the repaired model: the switches' charge and each gate's signal, and the records of this release) took 57 min 12 s of wall time (3432 s by the time of the whole script, 3429 s between the script's own marks) and 406 CPU minutes (400 user, 6 system) on 8 cores in a fresh clone with an empty HOME and nothing else on the machine. It ended SIGNOFF PASS for core and SIGNOFF OPEN for tarmix, whose one failing row, iip2_drift (48.405 dBm at seed 4, and 48.901 dBm at seed 8), is pending. Every other row is met: the model's IIP3 moved by under 0.1 dB (-4.36 dBm at ss_cold, its worst), the trimmed IIP2 reads 62.19 dBm (seed 9), the held IIP2 51.48 dBm (seed 4, ss_hot), and the transistor rows read as in the CI of revision 402bad8. The signoff spec check of tarmix took 3101 s and its fault check 306 s.

### The decks of one model build

Each deck of one model build was timed at tt, seed 1, on the block-run decks of revision ce3646f with nothing else on the machine: `model.build` run from a scratch script with the CPU time of each ngspice run taken from the operating system (user and system time of the child).

| deck | what it runs | CPU time (s) |
|---|---|---|
| op | the operating point and the DAC at all 32 codes, 33 ops | 33.0 |
| switch | 1,702 DC points of the switches against gate, drain and source | 38.5 |
| lnta | 451 DC points of the LNTA against gate and drain | 9.3 |
| tia | 6 ops and 1,454 DC points of the TIA pairs and output stages | 36.0 |
| ac | 16 AC sweeps of 4,709 points, DC to 23.54 GHz | 51.2 |
| gate | a 4 ns transient of the gates with the LO running | 27.3 |
| all | | 195.3 |

The model's own work after the decks: reading the runs 1.5 s, factoring the network at one code pair 2.1 s, one DC step 3.9 s, one two-tone product 3.3 s and the IM2 map (three code pairs) 14.5 s. One RTL search of the trim procedure in Icarus takes about 40 s. A trim seed of the earlier bench (four builds, one map, one search and eight two-tone products) thus cost about 15 CPU minutes, nearly all of it in the decks.

Every op of these decks reaches its solution only by dynamic gmin stepping, after the direct Newton attempt has failed; an op costs about 1 s. With `noopiter` the direct attempt is skipped: the op deck's 33 ops took 21.6 s against 32.0 s side by side, and every printed value agreed within 1.4 nV. The KLU solver gave 29.7 s (no gain on a netlist this small), and `itl1 = 1000` 113 s. The DAC's 32 codes moved to their own deck (`benches/model/dac.sp`), which runs only the codes that a build uses, each from its own op as before, so a code's value does not depend on which others run: a hold runs one or two codes, a search build codes 16 and 24 and the few that its searches and walk store, and the trim bench's typical build keeps all 32 for the datasheet's plot of IIP2 against code. The gain bench builds only the linear network (op, DAC at 16, switch, ac and gate) and leaves out the DC sweeps of the LNTA and the TIA, which only the distortion needs.

The model bench at tt with the decks of revision c69ae4e (run from the working tree just before that commit) reads the same figures as in the fresh-clone CI of revision 6f0cd99 to every printed digit: IIP3 -0.492 dBm, slope 2.9165, pole 3.7411 MHz, model gain 34.9207 dB and in-band gain 30.4705 dB. The trim bench reads the typical figures of seeds 1 and 2 within 0.001 dB of that CI (IIP2 72.833 and 63.559 dBm, untrimmed 54.478 and 52.363 dBm). The fresh-clone CI of revision 856635d, which also carries the repaired switch fit, reads the model bench's IIP3, pole and gain at all four corners to the digits of the README, and the typical die's IIP2, untrimmed IIP2 and held IIP2 of every seed within the 0.05 dB to which the datasheet's table of the earlier CI rounds them (seed 1: 72.826 dBm, against 72.834 dBm in the trim log of the 6f0cd99 CI, read before that CI's folder was removed). On a machine shared with eleven other ngspice runs one build at codes 16 took 182 CPU seconds (op 2.0, DAC 2.0, switch 36.7, lnta 7.9, tia 37.0, ac 67.5, gate 29.3), so the saving is the op deck's 29 s; contention inflates the AC deck's time there.

The first cut of the DAC deck failed at its first code: its pin voltages read v(vdd_bb), a vector that exists only after an op, and the op deck's own first op had provided it before. The deck now takes the supply as a parameter (`vdd_pins`).

Two transient benches were also timed. The gain transient with a 10 ps and a 20 ps largest step took 1156 and 1213 CPU seconds at tt against about 1100 s with 5 ps, and read the gain 0.074 and 0.098 dB low, so it keeps 5 ps: its step is set by reltol, not by the cap. The dcop bench's 150 ns transient for the gate peak took 807 CPU seconds at reltol 1e-4 and 447 s at 1e-3 (both saving only the 14 nodes the peak reads, two runs side by side), and read the peak gate 1.4320 V against 1.4326 V; it now runs the transient at 1e-3, as the gain bench does.
