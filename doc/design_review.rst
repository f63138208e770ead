Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below was worked as a concrete case, and the plan was fixed before the circuits were drawn up.
A second set of cases, found later by reading the plan and the specification, is in the second table.
The third table holds the cases found by running the first release again, in a fresh clone and beyond its own benches, and the fourth and fifth those found the same way in the second and third releases.
Benches named here are decks in ``benches/`` and rows are those of ``signoff/tarmix.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The trim DAC offset the phase-0 pair against the phase-180 pair. That knob maps onto itself when rf_p, rf_n and bb_p, bb_n are swapped, so it makes no differential IM2 and every seed would search to a rail.
     - serious
     - One Cc and one Rb per switch gate. Each DAC moves S1 and S4 (into bb_p) against S2 and S3 (into bb_n).
     - ``dcop`` prints the DAC step with its sign at codes 0, 16 and 31. The trim bench searches ten seeds around the model, whose IM2 changes sign inside the range for nine of them (``trim.zero_i_code``, ``trim.zero_q_code``), and ``doc/iip2_code.png`` shows one seed's IIP2 against its code.
   * - R2
     - vcm and the gate bias were constant-gm currents through resistors, which drift 0.6 to 1.5 times over temperature. At ss_hot the TIA tail lost its headroom and the gate peak reached 1.65 V.
     - serious
     - vcm is a buffered rppd ratio of vdd_bb (VDD/3). vgb was VDD/6 plus a diode-connected replica switch's VGS, buffered, and is now one reference unit through an rppd resistor plus that VGS (case G5). The TIA input pair is 0.3 um long.
     - ``dcop`` at all four corners, with rows on vcm, least tail VSD, peak switch VGS and peak gate voltage.
   * - R3
     - With AC-coupled gates a static LO leaves all eight switches off, so a frozen LO phase needed an ideal source on the gate bias.
     - serious
     - A ``freeze`` pin. Pull devices in each LO driver hold mixer I's phase-0 gates at vdd_lo and every other gate at vss.
     - ``noise``, ``s11`` and ``tia_loop`` drive pins only. ``dcop`` rows show the frozen switches on and the others off.
   * - R4
     - A frozen circuit converts no frequency, so the noise deck had no conversion gain, and its TIA saw a noise gain near 1.2 where the running TIA sees about 3.5.
     - serious
     - F = F_rf + F_bb. The op-amp transistors' noise is moved to the running noise gain, and the baseband noise is referred to the source through the deck's own conversion gain. Both sidebands of source noise are counted.
     - ``noise`` prints the conversion gain it used. It reads 1.6 dB below gain.gain_db at tt and 5.1 dB below at ss_cold, outside the 1 dB asked, because a frozen switch has about twice its running on-resistance, which by itself raises the estimate. This stands in ``signoff/pending``. ``tests/test_noise.py`` holds known answers for the combination.
   * - R5
     - A 1 mV trim step leaves about +57 dBm after search on the worst seed.
     - minor
     - 0.5 mV step over -8 to +7.5 mV at 1.2 V.
     - ``dcop`` DAC rows, and the trim bench's ``iip2`` row at tt over ten seeds.
   * - R6
     - A 400 ns gain transient reads 0.2 to 0.35 dB low at ss_cold.
     - minor
     - The tone settles for 600 LO periods (280 ns, 5.8 TIA time constants at ss_cold) before its window.
     - ``gain`` at ss_cold, where the TIA pole of 3.4 MHz (47 ns) leaves 0.3% (0.03 dB) of the step after 600 periods. No longer run was made to confirm it. The CPU time at each corner is recorded in ``doc/design_notes.md``.
   * - R7
     - The pin voltage moves with S11, so a gain referred to it can read up to 4 dB off.
     - minor
     - Gain is referred to EMF/2 in every bench.
     - ``gain``, ``noise``.
   * - R8
     - The disconnected Q TIA has the higher feedback factor, and the loop bench measured only the I TIA.
     - minor
     - Both TIAs are measured and the worse margin is reported.
     - ``tia_loop`` rows ``tia_pm_dm`` and ``tia_pm_cm``.
   * - R9
     - The LNTA had no port for the balun centre tap, and a two-port coil cannot carry a K statement across instances.
     - minor
     - vcm is an lnta port, and the balun is its own subcircuit with its couplings inside.
     - ``cells/balun.spice``, exercised by every chain bench.
   * - R10
     - The IIP3 model left out the TIA output stage, the second contributor in the budget.
     - minor
     - The model takes the TIA input pair and output stage power series from DC sweeps.
     - The ``model`` bench prints each contributor's intercept (``iip3_tia_pairs_dbm``, ``iip3_tia_outputs_dbm``), and ``make iip3`` records the transistor two-tone run beside it.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Cs blocks DC, so R_F alone sets the TIA input common mode. If the outputs go to the supply at power-up the PMOS pair cuts off, and a CMFB that only trims the first-stage sinks cannot bring the first stage up.
     - serious
     - The CMFB reference half drives current straight into the first-stage outputs. With the outputs high the sinks lose their gate while that current remains, so the first stage rises with the input pair off.
     - ``tia_restart`` holds both TIAs' inputs and outputs at the supply through 1 ohm that fades out between 1 and 2 ns (case G3). ``startup`` ramps the whole receiver from zero. Both are held by rows on the output common-mode error.
   * - S2
     - A trim bench that searches at every corner hides the drift of a code searched once at typical.
     - serious
     - The DAC unit current comes from VDD/6 across an rppd resistor, not from the constant-gm mirror. The trim bench must search each seed with the typical corner's parameters and hold that code at every other corner.
     - The trim bench searches at tt and prints ``trim.iip2_held_dbm``, the worst other corner with the code held. Three seeds of ten miss +50 dBm there, and ``tarmix:spec:iip2_held`` stands in ``signoff/pending`` with three recorded attempts in ``doc/attempts``.
   * - S3
     - A bias that never leaves its zero state has a flat current, so a settle time measured against its own end value passes.
     - serious
     - The end current is compared with the operating point seeded onto the working state at the same corner.
     - ``startup`` prints final_error_pct, held within 2% by a row.
   * - S4
     - The vcm and vgb buffers had no stability check, and ringing common to every gate hardly moves the averaged gain.
     - serious
     - Each buffer has a loop-break probe.
     - ``buffer_loop`` measures both loops by Tian's method on the whole receiver, held to 55 degrees by rows.

Review of the first release
---------------------------

The first release was run again in a fresh clone and on transistors at cases beyond its own benches.
F5 is serious and the others are minor.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The gain bench took its no-tone output 23 to 47 ns after the LO started, while Rb x Cc and the TIA were still settling. A -26 dBm CW blocker from time zero read 0.79 mV of differential output from 93 to 193 ns against under 2 uV from 400 to 600 ns.
     - minor
     - The no-tone window is 300 to 350 LO periods after the LO starts, and the tone starts at 350 periods and settles for 600 before its window. A run at ss_cold with trim codes 31 on I and 0 on Q, so that the offset is not zero by symmetry, showed the no-tone output within 40 uV (0.1% of the tone's output) of its value at 1.2 us from 300 periods on.
     - ``gain`` at every corner, with its CPU time recorded in ``doc/design_notes.md``.
   * - F2
     - The same revision took 7 min 12 s of CI on one 8-core machine and 18 min 16 s on another.
     - minor
     - ``.ci/run`` prints its wall time and the CPU time of every process it waited for. Long sweeps stay in recorded make targets (``make trim_coupling``).
     - The times of each release's fresh-clone CI run, recorded in ``doc/design_notes.md``. The run of the third release took 35 min 10 s, over the 30 minutes aimed at, and stands in ``signoff/pending`` (``ci-time``).
   * - F3
     - The switch gate peaks at 1.558 V at ff_cold against the project's 1.6 V row, and drawn parasitics will change the coupling ratio.
     - minor
     - The row stays, and the LO drive is changed if the margin goes.
     - ``dcop`` row ``switch_gate_peak`` on the extracted core: 1.554 V at ff_cold in the ``.ci/run`` of revision 6c7217b, so the LO drive was not changed.
   * - F4
     - IM3 products grew 2.85 dB per dB from -30 to -25 dBm per tone and 2.6 dB per dB from -25 to -20 dBm on transistors at tt, so an intercept extrapolated from those levels is off by a few dB.
     - minor
     - The model and the recorded two-tone run use levels where the slope is 3 within 0.2, and print it.
     - The ``model`` bench extrapolates from -40 dBm per tone and holds its slope over -40 to -30 dBm to 3 within 0.2 (row ``iip3_slope``). ``make iip3`` records the transistors' slope per pair of levels (``doc/iip3_record.md``).
   * - F5
     - Each DAC moved the other path's IM2 1.65 times as much as its own (6.45 against 3.91 uV per code at tt), with the same sign from I to Q and the opposite sign from Q to I, so alternating per-path searches diverge.
     - serious
     - The trim offset raised a common-mode voltage at the shared RF nodes that reached the next mixer's switches. 20 pF from the balun centre tap to ground and 0.3 pF from each RF node to ground give it a low impedance. Cause and trials are in ``doc/design_notes.md``.
     - ``make trim_coupling``, recorded before and after the fix in ``doc/trim_coupling.md`` (cross over own 1.65 before, 0.24 after). The model carries the coupling through the shared RF node, and the trim bench's searches settle within the row ``trim_settled`` for every seed, in the order of ``doc/trim_procedure.md`` (I, Q, I, Q until revision 8665999 and three rounds since, as the DACs couple more at the slow and fast trim conditions, case G6).

Review of the second release
----------------------------

The release with the drawn core, the model, the trim search and the datasheet was run again in a fresh clone, at two mismatch draws that no bench uses, and at crossed corners.
G1, G2, G4, G5 and G6 are serious.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At two held-out draws the model's searched codes read 44.9 and 50.0 dBm on transistors, no better than untrimmed, while the transistors' own zeros lie inside the range and reach 63.7 and 64.8 dBm. The model took each switch's current-factor mismatch as a threshold offset.
     - serious
     - Each switch's conductance is fitted as (1 + b) g_1(vg - t) against switch i1, and the pair scales its current and shifts its gate in the conductance harmonics and in the residual current alike (``tarmix/model.py``). The trim bench prints the in-phase and quadrature parts of each path's 5 MHz IM2 at the searched codes.
     - ``make blocker_step`` records the tester's own measurement on transistors (the DC step of each output for a -20 dBm blocker 190 MHz below, at three code pairs) at seeds 1, 2 and 4 with the model's zeros beside it (``doc/blocker_step_record.md``, revision d967c31 with the blocker at 900 ns, inside its drift and settling checks), and ``make iip2`` the IIP2 at the codes that a search on that map stores (``doc/iip2_record.md``). The model's zeros still lie up to 5.86 codes from the transistors', against the one code asked; six attempts at the cause are in ``doc/design_notes.md`` and the item stands in ``signoff/pending`` as ``model-trim-zeros``.
   * - G2
     - The held-code row trims a typical die and holds its code on a slow or fast die, and never drifts a typical die over temperature and supply.
     - serious
     - The trim bench searches each seed at each process's trim condition, its res, cap and hbt at 27 C and 1.2 V (one search serves ss_hot and ss_cold), walks to the bracketing codes as the tester does, and holds each process's codes at the corners of that process as the project row ``iip2_drift``. ``iip2_held`` stays, and its text says that it holds a typical die's code on another process. ``make drift`` holds each process's codes at -30 and 85 C with 1.08 and 1.32 V.
     - ``iip2_drift``, samples 10: 48.77 dBm at seed 4 at ss_cold, not met, and 50.4 to 58.3 dBm at the other nine seeds, in the fresh-clone CI of revision 856635d. ``make drift`` (``doc/drift_record.md``, revision 8665999, eight seeds, and revision 856635d for seeds 5 and 7 after the fit's repair): worst 48.77 dBm (seed 4, ss, at -30 C and 1.08 V), and every process's worst at every seed at -30 C and 1.08 V. The row stands in ``signoff/pending`` with its figure and cause, and three recorded attempts are owed.
   * - G3
     - At ss_cold and the cold slow crossed corners ngspice reached the restart bench's initial solution only through its transient fallback, which dropped the ``.ic`` hold, so the row was met without a recovery.
     - minor
     - The eight baseband nodes are held at vdd_bb through 1 ohm that fades out between 1 and 2 ns, so the hold is part of the circuit in every initial solution.
     - ``tia_restart`` prints how far the nearer TIA's outputs start from vcm, held at 0.5 V or more by the project row ``restart_start`` at every corner, and ``make crossed`` (``doc/crossed_corners.md``).
   * - G4
     - CI took 55 min 23 s and 230 CPU minutes on a shared 8-core machine, and would not end within 120 minutes on 2 cores.
     - serious
     - Each deck of one model build was timed (``doc/design_notes.md``). The ops skip the direct Newton attempt that failed at every op, the DAC runs only at the codes that a build uses, the gain bench builds only the linear network, the trim bench makes one build for each set of conditions and shares it between its searches and holds, and the dcop bench's transient runs at reltol 1e-3. The AC sweeps, the switch and TIA sweeps and the gate transient, which are most of a build, and the gain transient are not cut.
     - The wall and CPU time of ``.ci/run`` in ``doc/design_notes.md``: 65 min 28 s of wall time and 460 CPU minutes for revision 856635d on 8 cores with nothing else on the machine, against 58 min 9 s and 362 CPU minutes before the drift row, over the 25 minutes and 150 CPU minutes asked. ``ci-time`` stands in ``signoff/pending`` with what is left.
   * - G5
     - The switch gate peaked at 1.686 V at ss, -30 C, 1.32 V, over its 1.6 V row, because vgb followed the slow NMOS threshold and the coupled swing followed vdd_lo.
     - serious
     - The replica's source follows one reference unit through an rppd resistor in place of VDD/6. That voltage rises with temperature as the replica threshold falls and does not follow the supply, so vgb holds over temperature and supply while keeping its value at ss_hot.
     - ``make crossed`` at ten crossed corners, with the gate peak at most 1.595 V (ss_hot_high_bcs), and ``dcop`` at the locked corners. The model's IIP3 at ss_hot is -4.39 dBm against -4.59 dBm before.
   * - G6
     - The trim procedure passes a die whose residual step is at most 30 uV, which fails a slow die at its best code because the step per code grows about 2.2 times from tt to ss_hot.
     - serious
     - A die passes when both codes lie in 1 to 30 and each path's steps at its stored code and at the next code toward its zero have opposite signs, at any step size. The tester walks a path whose two steps share a sign to the next code (at most four moves). Searching each process showed that the model's DACs couple the paths by 0.33 at a slow die's trim condition and 0.61 at a fast one, so the procedure now makes three rounds of searches. The IIP2 and margin that the procedure claims come from the worst residual on transistors, +63.7 dBm (``doc/trim_procedure.md``).
     - The trim bench checks the rule at each process's stored codes, row ``trim_pass_rule`` (samples 10): no miss at any seed or process, with one move of the walk at each of three seeds, all at the fast trim condition, in the fresh-clone CI of revision 856635d. ``make drift`` checks it at the same searches (no search in range fails it at any of the ten seeds).

Review of the third release
---------------------------

The release with the per-die trim at each process, the drift row, the bracketing pass rule and the settled blocker-step record was run again in a fresh clone and, at two mismatch draws that no bench uses, on transistors and on the model.
H1 to H4 and H9 are serious.
Cases whose fix is not built yet say so, and each stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The drift row is judged on a model whose zeros lie 2 to 6 codes from the transistors' and that reads 1.5 to 8.6 dB less IIP2 than the transistors at the same codes at -30 C, 1.08 V and at 85 C, 1.32 V, where a typical die on transistors keeps at least +58.4 dBm.
     - serious
     - Find the mechanism (H2), then hold the model's zeros within one code of the transistors' at the trim condition and at -30 C, 1.08 V, and judge the drift row on that model. The repair of the model is not built yet.
     - Not built yet. The seed-4 decomposition that names the mechanism is in ``doc/design_notes.md`` and ``doc/decomposition_record.md``. ``model-trim-zeros`` and ``tarmix:spec:iip2_drift`` stand in ``signoff/pending``.
   * - H2
     - Every decomposition of the gap turned one group's mismatch off, which redraws every later device, so each run was a new die and the missing mismatch was never isolated.
     - serious
     - Frozen draws. One op at the seed reads every device's drawn values, and a netlist with those values explicit through copies of the kit's subcircuits reproduces the die (``tarmix/frozen.py``). One group's draws are then set to nominal with every other kept, on transistors and on the model, and a group is also kept alone.
     - ``make frozen`` at seeds 1, 2 and 4 (``doc/frozen_record.md``): the frozen die against the sign-off's on the model's op, DAC, gate and AC runs. ``make decompose`` at seed 4 (``doc/decomposition_record.md``), with the blocker step of the frozen die against the sign-off's die. ``tests/test_frozen.py`` runs single kit devices at a seed against their frozen copies and catches a dropped, moved or swapped draw.
   * - H3
     - A model build at a draw that no bench uses failed every DC continuation at a point of its switch sweep on the whole receiver, fell back to a transient operating point and never finished, so the sample gave no figure.
     - serious
     - Device sweeps on the device alone at its frozen draws with its terminals held, and a recorded target that builds the slow and fast trim conditions at 30 draws that no row uses. Not built yet.
     - Not built yet. ``review-h3-builds`` stands in ``signoff/pending``.
   * - H4
     - CI took 408 to 460 CPU minutes on an idle 8-core machine, and with other simulations on the machine the gain and flow benches ran out of time. Each of the trim bench's builds spends about 110 of its 195 CPU seconds solving the whole receiver at every point of a device sweep and in the gate transient.
     - serious
     - The device sweeps and the gate waveforms on the frozen devices alone, the op, the DAC and the AC network staying on the whole receiver, and the other cuts of the per-deck times. Not built yet.
     - Not built yet. ``ci-time`` stands in ``signoff/pending`` with the wall and CPU time of ``.ci/run`` recorded in ``doc/design_notes.md``.
   * - H5
     - Each gate's freeze pull-up conducts backwards once the gate swings above vdd_lo (0.37 uA at 1.50 V and 4.8 uA at 1.60 V at 27 C), which lowers each gate's bias through its 20 kohm Rb during the LO's high part, differently for each switch.
     - minor
     - ``make crossed`` prints each gate's DC bias with the LO running against its DAC output at the hot high-supply crossings, and the pull-ups are kept off above the supply where the two gates of a pair differ by more than a quarter code. Not built yet.
     - Not built yet. ``review-h5-pullups`` stands in ``signoff/pending``.
   * - H6
     - The met row ``iip2_held`` (51.6 dBm at its worst seed) still listed three attempts as out of reach, a key that marks a row which analysis and three attempts show cannot be met.
     - minor
     - The key is removed from the row.
     - ``signoff run signoff/tarmix.toml``, which judges the row as met at every seed.
   * - H7
     - The noise, s11, tia_loop and tia_restart benches reach their operating point only through ngspice's transient fallback, so a node may float or be unsettled.
     - minor
     - ``.nodeset`` values on the bias nodes so that each op converges directly, or the fallback's op shown equal to a settled transient's within 1 mV at every corner. Not built yet.
     - Not built yet. ``review-h7-fallback-ops`` stands in ``signoff/pending``.
   * - H8
     - The noise figure carried no frequency, though read at 1 MHz. Averaged over 10 kHz to 1.92 MHz it fails 7 dB at ss_hot and ss_cold.
     - minor
     - Stated as a spot figure at 1 MHz.
     - README and datasheet.
   * - H9
     - The source and drain strips of every switch, 0.31 um wide at the 0.51 um finger pitch, stood 0.20 um apart over their 2 um run, under the 0.22 um of M1.e, at 160 gaps. The kit's KLayout deck, which signoff runs, reports no error where both lines are wider than 0.3 um.
     - serious
     - Strips of 0.29 um, 0.22 um apart.
     - ``tests/test_layout_rules.py`` measures M1.e on the drawn core, and on a copy with the planted patch ``tests/faults/core_strip_width.patch``, where it finds all 160 gaps.
