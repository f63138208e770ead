.subckt mixer rf_p rf_n bb_p bb_n g1 g2 g3 g4 vss

* switch quad
* 40u/0.13u: ron near 24 ohm at the running gate level of 1.43 V, gate near 70 fF
* 20 fingers of 2u keep the poly gate resistance under 10 ohm
xs1 rf_p g1 bb_p vss sg13_lv_nmos w=40u l=0.13u ng=20
xs2 rf_n g2 bb_n vss sg13_lv_nmos w=40u l=0.13u ng=20
xs3 rf_p g3 bb_n vss sg13_lv_nmos w=40u l=0.13u ng=20
xs4 rf_n g4 bb_p vss sg13_lv_nmos w=40u l=0.13u ng=20

.ends mixer
