core alone, lo swing at every switch gate
.include $ROOT/cells/core.spice

.param flo=2.14g tlo={1/flo} tedge=25p

* supplies and gate bias
* the dacs hold each gate bias near vgb, about 0.6 v at every corner, through their own 30 fF
vlo vdd_lo 0 {vdd}
vgb vgb 0 0.6
vcm vcm 0 {vdd/2}

* four-phase lo through 50 ohm, as in the chain
vlo0 lo0 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/4-tedge} {tlo})
vlo1 lo1 0 pulse(0 {vdd} {tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
vlo2 lo2 0 pulse(0 {vdd} {tlo/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
vlo3 lo3 0 pulse(0 {vdd} {3*tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
rlo0 lo0 lo_0 50
rlo1 lo1 lo_90 50
rlo2 lo2 lo_180 50
rlo3 lo3 lo_270 50

* loads as in the chain
* rf: the lnta's 0.3 pF per node and its balun, about 1 kohm to the centre tap at vcm
* baseband: the tia's 40 pF feedback caps to quiet outputs, its 30 pF across the inputs, 1 kohm at dc
crf_p rf_p 0 0.3p
crf_n rf_n 0 0.3p
rrf_p rf_p vcm 1k
rrf_n rf_n vcm 1k
cbip bb_i_p 0 40p
cbin bb_i_n 0 40p
cbqp bb_q_p 0 40p
cbqn bb_q_n 0 40p
cbi bb_i_p bb_i_n 30p
cbq bb_q_p bb_q_n 30p
rbip bb_i_p vcm 1k
rbin bb_i_n vcm 1k
rbqp bb_q_p vcm 1k
rbqn bb_q_n vcm 1k

vfz freeze 0 0
xcore rf_p rf_n bb_i_p bb_i_n bb_q_p bb_q_n lo_0 lo_90 lo_180 lo_270
+ vgb vgb vgb vgb freeze vdd_lo 0 core

.options method=gear reltol=1e-4
.control
define hi2(a, b) (a + b + abs(a - b))/2
define lo2(a, b) (a + b - abs(a - b))/2

* rb x cc is near 15 ns, so the gates have settled by 100 ns
tran 5p 110n 100n 5p
meas tran i1_hi max v(xcore.gate_i1)
meas tran i1_lo min v(xcore.gate_i1)
meas tran i2_hi max v(xcore.gate_i2)
meas tran i2_lo min v(xcore.gate_i2)
meas tran i3_hi max v(xcore.gate_i3)
meas tran i3_lo min v(xcore.gate_i3)
meas tran i4_hi max v(xcore.gate_i4)
meas tran i4_lo min v(xcore.gate_i4)
meas tran q1_hi max v(xcore.gate_q1)
meas tran q1_lo min v(xcore.gate_q1)
meas tran q2_hi max v(xcore.gate_q2)
meas tran q2_lo min v(xcore.gate_q2)
meas tran q3_hi max v(xcore.gate_q3)
meas tran q3_lo min v(xcore.gate_q3)
meas tran q4_hi max v(xcore.gate_q4)
meas tran q4_lo min v(xcore.gate_q4)
let swing_i = lo2(lo2(i1_hi - i1_lo, i2_hi - i2_lo), lo2(i3_hi - i3_lo, i4_hi - i4_lo))
let swing_q = lo2(lo2(q1_hi - q1_lo, q2_hi - q2_lo), lo2(q3_hi - q3_lo, q4_hi - q4_lo))
let most_i = hi2(hi2(i1_hi - i1_lo, i2_hi - i2_lo), hi2(i3_hi - i3_lo, i4_hi - i4_lo))
let most_q = hi2(hi2(q1_hi - q1_lo, q2_hi - q2_lo), hi2(q3_hi - q3_lo, q4_hi - q4_lo))
let least = lo2(swing_i, swing_q)
let most = hi2(most_i, most_q)
meas tran supply avg v(vdd_lo)
let gate_swing_min_pct = 100*least/supply
let gate_swing_spread_pct = 100*(most - least)/most
print gate_swing_min_pct gate_swing_spread_pct
.endc
.end
