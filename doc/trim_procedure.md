# IIP2 trim procedure

Each receiver is trimmed once on the production tester, at 27 C and 1.2 V on its own process, by the trim search logic (`rtl/trim_search.sv`) running on the baseband ADC's sample clock. The tester applies a blocker that the receiver turns into second-order distortion, the logic moves each mixer's trim code until that distortion vanishes, and the tester reads the two codes and stores them in the chip's fuses. At power-up the codes are loaded from the fuses and held at every temperature and supply.

## Conditions

| item | setting |
|---|---|
| supplies | vdd_rf, vdd_lo, vdd_bb at 1.20 V |
| temperature | 27 C |
| LO | the channel frequency, four-phase 25% pulses on lo_0 to lo_270 as in operation |
| freeze | low |
| wanted signal | none |
| blocker | CW 190 MHz below the channel, -20 dBm available at rf_in from 50 ohm |
| envelope | on/off square wave, 1024 samples a period (60 kHz at 61.44 MHz), locked to the sample clock |
| sample clock | 61.44 MHz, the baseband ADC's, one sample of each path a clock |
| ADC | 12 bits, two's complement, full scale 0.4 V differential per path |

The envelope must be locked to the sample clock, and the sample count must be a whole number of envelope periods, so that the output offset of each path cancels from the sum. The trim logic is told the envelope's state on its `envelope` input, high while the blocker is on.

## Logic settings

| input | value | reason |
|---|---|---|
| RISING (parameter) | 1 | the IM2 at each output rises with that path's code |
| sample_count | 65536 | 64 envelope periods a step |
| settle_count | 256 | 4.2 us, about 100 time constants of the 3.7 MHz baseband pole |

## Sequence

1. Power up with freeze low, apply the LO and let the receiver settle for 1 ms.
2. Pulse `rst_n` low. Both codes read 16.
3. Switch the blocker on with its envelope running.
4. Pulse `start` with `paths` = 1 (path I) and wait for `done`.
5. Pulse `start` with `paths` = 2 (path Q) and wait for `done`.
6. Repeat steps 4 and 5 twice.
7. Read `trim_i` and `trim_q`.
8. With the codes held, capture 65536 samples of each path and measure its residual step, as below.
9. Walk toward the zeros: load each path's next code toward its zero (one up where its residual step is below zero, since its IM2 rises with its code, one down otherwise), capture and measure its step there, and load the stored codes back. Where a path's two steps share a sign, its zero lies beyond the next code, so that code becomes its stored code and step 8 is repeated; the path with the larger step moves first, and at most four moves are made in all. The searches can leave a path off by more than a code where the DACs couple the paths strongly (below). In the trim bench the searches run on a linear map of the model's IM2 from three code pairs and the walk on the model itself, so there the walk also takes up the map's departure from the model.
10. Apply the pass rule below. Store the codes of a passing receiver in the fuses. At power-up the system pulses `load` with `load_i` and `load_q` from the fuses.

Each search takes 5 x (256 + 65536 + 3) clocks, and the six searches take 1,973,850 clocks, 32.1 ms. Each DAC moves the other path's IM2 by 0.095 of its own effect on transistors at tt (`doc/trim_coupling.md`), and by under 0.01 on the model at tt. On the model the coupling grows with process at the trim's 27 C and 1.2 V: about 0.33 of the own effect on a slow die and 0.6 on a fast one, with opposite signs on the two paths (trim bench, conditions trim_ss and trim_ff). The first search of path I is made with path Q at mid-scale, so each search leaves its path off by the coupling times the other path's distance from its zero, and each round of one search per path leaves about 0.37 of the last round's error on a fast die. With Q's zero 10 codes from mid-scale, two rounds leave I about 2.2 codes from its zero there and three rounds about 0.8; the third round was added for that, and the walk of step 9 takes up what is left. The trim bench runs this same sequence on the RTL around the model for every seed.

## Residual IM2 and the pass rule

The residual step of a path is the mean of its samples while the blocker is on less their mean while it is off, over 64 envelope periods at the held codes, converted to volts at the output. The logic forms the same sum for its decisions, but does not report it, so the tester takes it from the captured samples. With a -20 dBm blocker the step moves 28 to 32 uV per code of the path's own code on transistors at tt (blocker-step record, revision d967c31), and more on a slow die: on the model it moves 27.5 to 31.8 uV per code at tt, 36.0 to 42.4 uV at a slow die's trim condition (ss with wcs res, cap and hbt) and 22.8 to 26.0 uV at a fast one's (trim bench, fresh-clone CI of revision 15d6302). The noise of the sum is about 0.05 codes rms with 100 uV rms of output noise, so the search resolves one code with margin.

A receiver passes when both codes lie between 1 and 30 and, on each path, the residual steps at the stored code and at the next code toward the zero have opposite signs, or one of them is zero. The path's IM2 then vanishes between those two codes, so the stored code lies within one code of its zero whatever the step per code, and the rule holds on a slow die as on a fast one. A code at 0 or 31 means that the zero of that path's IM2 lies outside the trim range, and the receiver is rejected. The earlier rule, a residual step of at most 30 uV, failed a slow die at its best code whenever the zero lay more than about 0.7 to 0.8 code from it (30 uV against 37 to 44 uV per code), because the step per code is larger there. The trim bench checks the rule at the stored codes of each process's search (row trim_pass_rule).

The IIP2 that a passing receiver reaches is set by the residual that no code nulls, not by the step: at the codes that the search stores on the transistors' own map, the worst seed of the blocker-step record reads +63.7 dBm on transistors, and the others +71.4 and +75.6 dBm (`make iip2`, doc/iip2_record.md). The procedure therefore claims about +64 dBm at 27 C and 1.2 V, 14 dB over the specification's +50 dBm, and that 14 dB is the margin for the move of the zero over temperature and supply. The trim bench holds each process's code at the corners of that process as `trim.iip2_drift_dbm`, and `make drift` holds it at the four extremes of temperature and supply (doc/drift_record.md), both on the model. The margin is not enough at every die: on the repaired model, seed 4's slow die falls from 66.6 dBm at its trim condition to 48.4 dBm at -30 C and 1.08 V (`make drift`, revision 53835c1), and seed 8's to 48.9 dBm at ss_cold (trim bench, fresh-clone CI of revision 15d6302), so the row `iip2_drift` is not met and stands in `signoff/pending`. On transistors, seed 4 held at the codes that the search stores on its own map at 27 C, (3, 14), keeps 52.18 dBm at tt, -30 C and 1.08 V, where its zero of path I has moved by 4.74 codes (`make iip2` and `make blocker_step` with `RECORD_CORNER=tt_m30c_1v08`, revision 674f934).

## Figures it rests on

| figure | value | source |
|---|---|---|
| own effect of each DAC on its path's step, -20 dBm blocker | 28 to 32 uV per code | blocker-step record on transistors at tt, revision d967c31 |
| worst IIP2 at the codes stored on the transistors' map | +63.7 dBm | `make iip2`, seed 2 at (15, 23), revision d967c31 |
| IIP2 at tt, -30 C and 1.08 V at the codes stored at 27 C, seed 4 | +52.2 dBm | `make iip2` at (3, 14) with `RECORD_CORNER=tt_m30c_1v08`, revision 674f934 |
| own effect of each DAC at tt, -30 C and 1.08 V, seed 4 | 38.7 and 40.9 uV per code | blocker-step record on transistors, revision 674f934 |
| cross effect over own effect | 0.095 | `make trim_coupling`, transistors at tt |
| DAC step at 1.2 V | 0.50 mV per code | dcop, transistors |
| baseband pole | 3.7 MHz at tt | model bench, run of revision 206091d |
| output noise of a path over the ADC's band | about 100 uV rms | estimate from the noise figure at tt and the pole |
