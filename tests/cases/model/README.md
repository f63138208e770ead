# Cases of the model's switch fit

`fit_edge_i1.txt` and `fit_edge_q2.txt` are the conductance sweeps of switches i1 and q2 (5 mV across, gates 1.0 to 1.7 V) written by the model's switch deck at seed 5, ff process with bcs res, cap and hbt at -30 C and 1.08 V, in the drift record of revision 8665999 (`make drift`). Switch q2's threshold lies within microvolts of i1's, and the fit of that revision swapped an end point in and out of its window at each step and never settled.
