tarmix operating point, trim step, freeze and lo drive
.include $ROOT/cells/core.spice
.include $ROOT/cells/tarmix.spice

.param flo=2.14g tlo={1/flo} tedge=25p

vrf vdd_rf 0 {vdd}
vlo vdd_lo 0 {vdd}
vbb vdd_bb 0 {vdd}

vsrc src 0 dc 0
rsrc src rf_in 50

* lo held low until the transient
vlo0 lo0 0 dc 0 pulse(0 {vdd} {tlo} {tedge} {tedge} {tlo/4-tedge} {tlo})
vlo1 lo1 0 dc 0 pulse(0 {vdd} {tlo+tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
vlo2 lo2 0 dc 0 pulse(0 {vdd} {tlo+tlo/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
vlo3 lo3 0 dc 0 pulse(0 {vdd} {tlo+3*tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
rlo0 lo0 lo_0 50
rlo1 lo1 lo_90 50
rlo2 lo2 lo_180 50
rlo3 lo3 lo_270 50

* trim code pins of mixer i, mid-scale
vti4 ti4 0 {vdd}
vti3 ti3 0 0
vti2 ti2 0 0
vti1 ti1 0 0
vti0 ti0 0 0
vhi hi 0 {vdd}
vfz freeze 0 0

.include $ROOT/benches/common/baseband_load.sp

xtop rf_in lo_0 lo_90 lo_180 lo_270 out_i_p out_i_n out_q_p out_q_n
+ ti4 ti3 ti2 ti1 ti0 hi 0 0 0 0 freeze vdd_rf vdd_lo vdd_bb 0 tarmix

.options method=gear reltol=1e-4

.control
define hi2(a, b) (a + b + abs(a - b))/2
define lo2(a, b) (a + b - abs(a - b))/2

* bias point
op
let vcm_v = v(xtop.vcm)
let vgb_v = v(xtop.vgb)
let out_cm_i_v = (v(out_i_p) + v(out_i_n))/2
let out_cm_q_v = (v(out_q_p) + v(out_q_n))/2
let tail_vsd_i = v(vdd_bb) - v(xtop.xtia_i.tail)
let tail_vsd_q = v(vdd_bb) - v(xtop.xtia_q.tail)
let tail_vsd_min_v = lo2(tail_vsd_i, tail_vsd_q)
print vcm_v vgb_v out_cm_i_v out_cm_q_v tail_vsd_min_v

* trim step at codes 16, 0 and 31
* alter and let see only the current plot, so values are carried across runs as variables
let dac_step_16_mv = 1000*(v(xtop.vg_ip) - v(xtop.vg_in))
set step16 = "$&dac_step_16_mv"
alter vti4 = 0
op
let dac_step_0_mv = 1000*(v(xtop.vg_ip) - v(xtop.vg_in))
set step0 = "$&dac_step_0_mv"
let vsup = v(vdd_bb)
alter vti4 = vsup
alter vti3 = vsup
alter vti2 = vsup
alter vti1 = vsup
alter vti0 = vsup
op
let dac_step_31_mv = 1000*(v(xtop.vg_ip) - v(xtop.vg_in))
let dac_step_0_mv = $step0
let dac_step_16_mv = $step16
let dac_lsb_mv = (dac_step_31_mv - dac_step_0_mv)/31
* the step follows the supply by design, so it is also given scaled to 1.2 V
let dac_lsb_at_1v2_mv = dac_lsb_mv*1.2/v(vdd_bb)
print dac_step_0_mv dac_step_16_mv dac_step_31_mv dac_lsb_mv dac_lsb_at_1v2_mv
alter vti3 = 0
alter vti2 = 0
alter vti1 = 0
alter vti0 = 0

* freeze: phase-0 switches of mixer i on, all others off
let vsup = v(vdd_bb)
alter vfz = vsup
op
let freeze_on_vgs_min_v = lo2(v(xtop.xcore.gate_i1), v(xtop.xcore.gate_i2)) - v(xtop.bb_i_p)
let off_i = hi2(v(xtop.xcore.gate_i3), v(xtop.xcore.gate_i4))
let off_q = hi2(hi2(v(xtop.xcore.gate_q1), v(xtop.xcore.gate_q2)), hi2(v(xtop.xcore.gate_q3), v(xtop.xcore.gate_q4)))
let freeze_off_vgs_max_v = hi2(off_i, off_q) - v(xtop.bb_i_p)
print freeze_on_vgs_min_v freeze_off_vgs_max_v
alter vfz = 0

* lo running, peaks once the coupling caps have settled
* reltol 1e-3 read the peak gate 0.7 mV below 1e-4 at tt (1.4320 against 1.4326 V) in 55% of the CPU time
option reltol=1e-3
save v(xtop.xcore.gate_i1) v(xtop.xcore.gate_i2) v(xtop.xcore.gate_i3) v(xtop.xcore.gate_i4)
+ v(xtop.xcore.gate_q1) v(xtop.xcore.gate_q2) v(xtop.xcore.gate_q3) v(xtop.xcore.gate_q4)
+ v(xtop.rf_p) v(xtop.rf_n) v(xtop.bb_i_p) v(xtop.bb_i_n) v(xtop.bb_q_p) v(xtop.bb_q_n)
tran 5p 150n 0 5p
let gmax_i = hi2(hi2(v(xtop.xcore.gate_i1), v(xtop.xcore.gate_i2)), hi2(v(xtop.xcore.gate_i3), v(xtop.xcore.gate_i4)))
let gmax_q = hi2(hi2(v(xtop.xcore.gate_q1), v(xtop.xcore.gate_q2)), hi2(v(xtop.xcore.gate_q3), v(xtop.xcore.gate_q4)))
let gmax = hi2(gmax_i, gmax_q)
let smin_rf = lo2(v(xtop.rf_p), v(xtop.rf_n))
let smin_bb = lo2(lo2(v(xtop.bb_i_p), v(xtop.bb_i_n)), lo2(v(xtop.bb_q_p), v(xtop.bb_q_n)))
let vgs = gmax - lo2(smin_rf, smin_bb)
meas tran peak_gate_v max gmax from=130n to=150n
meas tran peak_vgs_v max vgs from=130n to=150n
.endc
.end
