.subckt lnta rf_in rf_p rf_n vb_lna vcm vdd vss

* input match
* 10p: -7 ohm at 2.14 ghz, taken up by lg
xcdc rf_in match cap_cmim w=81.6u l=81.6u
* 5.1n: resonates the series cdc and gate-source capacitance with ls
xlg match gate coil l=5.1n q=15
* 1p on top of cgs gives q_in near 0.5
xcgs gate source cap_cmim w=25.8u l=25.8u
* 1.2n: gm ls / cgs near 50 ohm with the pad and lg losses
xls source vss coil l=1.2n q=10

* cascode
* 235u in 1.4u fingers: gm near 60 ms at 7 ma, 168 times the replica
xm1 cascode gate source vss sg13_lv_nmos w=235.2u l=0.13u ng=168
* 336u: low vgs, so m1 keeps more than 0.15 v over vdsat at 1.08 v
xm2 drainprobe vdd cascode vss sg13_lv_nmos w=336u l=0.13u ng=240
* zero-volt ammeter for the drain current, read by the block testbench
vdrain drainprobe drain 0

* tuned primary
xt1 drain vdd s1 ct s2 balun
* 1.45p with the m2 drain: peak current into the secondary at 2.14 ghz
xctune drain vdd cap_cmim w=31.1u l=31.1u
* 5p: local return for the primary current
xcdecouple vdd vss cap_cmim w=57.7u l=57.7u

* secondary to the mixers
* bottom plates face the low-impedance mixer side
xcsp s1 rf_p cap_cmim w=81.6u l=81.6u
xcsn s2 rf_n cap_cmim w=81.6u l=81.6u
* 20k: sets the secondary's dc, silent in differential mode
xrct ct vcm vss rhigh w=1u l=13.4u

* common mode of the mixer rf nodes
* A trim offset makes the on switches' resistances unequal, so the blocker current raises a common-mode
* voltage at rf_p and rf_n that the next mixer's switches then see. 20p at the centre tap gives that
* voltage a low impedance through cs without loading the signal, and 0.3p per node holds it down at
* the phase changes, which cut each dac's effect on the other path's im2 from 1.65 to 0.24 of its own.
xcct ct vss cap_cmim w=115.5u l=115.5u
xcrf_p rf_p vss cap_cmim w=14.1u l=14.1u
xcrf_n rf_n vss cap_cmim w=14.1u l=14.1u

* bias
* replica of one m1 finger, 50 ua in gives about 7 ma
xm0 vb_lna vb_lna vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1
* 2p: filters the replica's noise
xcb vb_lna vss cap_cmim w=36.5u l=36.5u
* 20k: small noise current against the source
xrbias vb_lna gate vss rhigh w=1u l=13.4u

* wire loads
xwgate gate vss cparasitic c=20f
xwsource source vss cparasitic c=20f
xwcascode cascode vss cparasitic c=20f
xwdrain drain vss cparasitic c=40f
xws1 s1 vss cparasitic c=30f
xws2 s2 vss cparasitic c=30f
xwrfp rf_p vss cparasitic c=30f
xwrfn rf_n vss cparasitic c=30f
.ends lnta
