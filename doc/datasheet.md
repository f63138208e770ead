# Tarmix receive downconverter

Tarmix is a SAW-less current-mode receive downconverter hard macro for the 2110 to 2170 MHz band of a 3G FDD handset, in IHP SG13G2 sg13_lv devices at 1.2 V. A low-noise transconductor (LNTA) turns the antenna voltage into a current, which a balun and two series capacitors deliver to an I and a Q double-balanced passive mixer. A 25%-duty four-phase LO steers that current into the virtual grounds of two transimpedance amplifiers (TIAs). The switches carry no DC current and sit at VDS = 0 between the high impedance of the LNTA and the low impedance of the TIA inputs, so out-of-band blockers such as transmitter leakage arrive at baseband as currents and make little voltage across the switches. Its headline figure is out-of-band IIP3. Second-order distortion from switch mismatch is cancelled by a 5-bit trim DAC per mixer, set once on the production tester by the trim search logic and held in fuses.

## Block diagram

```
 rf_in -- pad, ESD -- Cdc -- Lg -- M1/M2 cascode -- balun (tuned) -- Cs --+-- rf_p/rf_n --+-- mixer I -- TIA I --> out_i_p, out_i_n
                                    Ls                                                  +-- mixer Q -- TIA Q --> out_q_p, out_q_n
 lo_0 lo_90 lo_180 lo_270 --> four LO drivers --Cc, one per switch--> eight switch gates, each biased through its own Rb
 trim_i[4:0] --> DAC I --> vg_ip, vg_in           trim_q[4:0] --> DAC Q --> vg_qp, vg_qn
 bias: constant gm with start-up for currents, vcm = VDD/3 and vgb = vcm + switch threshold - 0.2 V, buffered
 freeze --> pull devices: mixer I phase-0 gates to vdd_lo, every other gate to vss
 trim_search (logic, 61.44 MHz) --> trim_i, trim_q during the production trim
```

The core (both mixers and the four LO drivers with their coupling capacitors, bias resistors and freeze pull devices) is drawn common-centroid and simulated from its extraction. The coils of the LNTA are lumped models with a stated Q outside the core.

## Pins

| pin | direction | description |
|---|---|---|
| rf_in | input | single-ended RF, 50 ohm, AC-coupled inside |
| lo_0, lo_90, lo_180, lo_270 | input | 25%-duty CMOS pulses at the channel frequency, in phase order |
| out_i_p, out_i_n, out_q_p, out_q_n | output | differential baseband at common mode VDD/3, for 1 pF per pin and 10 kohm differential |
| trim_i_4 .. trim_i_0, trim_q_4 .. trim_q_0 | input | offset binary, 16 is zero offset, 0.5 mV a code at 1.2 V |
| freeze | input | static test mode: with lo_* static, mixer I's phase-0 switches on and all others off |
| vdd_rf, vdd_lo, vdd_bb | supply | 1.2 V, for the LNTA, the LO drivers, and the TIAs with bias |
| vss | ground | |

The trim search logic is a separate synthesised block, clocked by the baseband ADC's sample clock. Its ports are listed in the README.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply, each of vdd_rf, vdd_lo, vdd_bb | 1.08 | 1.20 | 1.32 | V |
| junction temperature | -30 | 27 | 85 | C |
| RF input band | 2110 | | 2170 | MHz |
| LO, four phases, 25% duty, edges | | 25 | | ps |
| source impedance at rf_in | | 50 | | ohm |
| load per output pin | | 1 pF, 10 kohm differential | | |

## Results

FIGURES_HERE
