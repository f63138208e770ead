model block run: small-signal transfers around the static receiver
.include $ROOT/benches/model/chain.sp
.include $ROOT/benches/common/lo_static.sp

* mixer ports held at their own operating point, so the small-signal point is the receiver's and dc is a grid point
vp_rf_p xtop.rf_p 0 dc {v_rf_p} ac 0
vp_rf_n xtop.rf_n 0 dc {v_rf_n} ac 0
vp_bb_i_p xtop.bb_i_p 0 dc {v_i_in_p} ac 0
vp_bb_i_n xtop.bb_i_n 0 dc {v_i_in_n} ac 0
vp_bb_q_p xtop.bb_q_p 0 dc {v_q_in_p} ac 0
vp_bb_q_n xtop.bb_q_n 0 dc {v_q_in_n} ac 0

* current injections where the model places its nonlinear currents
iinj_lna xtop.xlnta.cascode xtop.xlnta.source dc 0 ac 0
iinj_i_d1_p 0 xtop.xtia_i.d1_p dc 0 ac 0
iinj_i_d1_n 0 xtop.xtia_i.d1_n dc 0 ac 0
iinj_i_o2_p 0 xtop.xtia_i.o2_p dc 0 ac 0
iinj_i_o2_n 0 xtop.xtia_i.o2_n dc 0 ac 0
iinj_q_d1_p 0 xtop.xtia_q.d1_p dc 0 ac 0
iinj_q_d1_n 0 xtop.xtia_q.d1_n dc 0 ac 0
iinj_q_o2_p 0 xtop.xtia_q.o2_p dc 0 ac 0
iinj_q_o2_n 0 xtop.xtia_q.o2_n dc 0 ac 0

.csparam ac_points={ac_points}
.csparam ac_top={ac_top}
* its ops are reached only by gmin stepping, so the direct attempt, which fails, is skipped
.options reltol=1e-5 noopiter

.control
set wr_singlescale
set wr_vecnames
foreach source vsrc vp_rf_p vp_rf_n vp_bb_i_p vp_bb_i_n vp_bb_q_p vp_bb_q_n iinj_lna iinj_i_d1_p iinj_i_d1_n iinj_i_o2_p iinj_i_o2_n iinj_q_d1_p iinj_q_d1_n iinj_q_o2_p iinj_q_o2_n
  alter @{$source}[acmag] = 1
  ac lin $&ac_points 0 $&ac_top
  let i_rf_p = -i(vp_rf_p)
  let i_rf_n = -i(vp_rf_n)
  let i_bb_i_p = -i(vp_bb_i_p)
  let i_bb_i_n = -i(vp_bb_i_n)
  let i_bb_q_p = -i(vp_bb_q_p)
  let i_bb_q_n = -i(vp_bb_q_n)
  let lna_vgs = v(xtop.xlnta.gate) - v(xtop.xlnta.source)
  let lna_vdr = v(xtop.xlnta.drain)
  let out_i = v(out_i_p) - v(out_i_n)
  let out_q = v(out_q_p) - v(out_q_n)
  wrdata ac_{$source}.txt i_rf_p i_rf_n i_bb_i_p i_bb_i_n i_bb_q_p i_bb_q_n lna_vgs lna_vdr out_i out_q
+ v(xtop.xtia_i.d1_p) v(xtop.xtia_i.d1_n) v(xtop.xtia_i.o2_p) v(xtop.xtia_i.o2_n)
+ v(xtop.xtia_q.d1_p) v(xtop.xtia_q.d1_n) v(xtop.xtia_q.o2_p) v(xtop.xtia_q.o2_n)
+ v(xtop.bb_i_p) v(xtop.bb_i_n) v(xtop.bb_q_p) v(xtop.bb_q_n)
+ v(xtop.xcore.gate_i1) v(xtop.xcore.gate_i2) v(xtop.xcore.gate_i3) v(xtop.xcore.gate_i4)
+ v(xtop.xcore.gate_q1) v(xtop.xcore.gate_q2) v(xtop.xcore.gate_q3) v(xtop.xcore.gate_q4)
  alter @{$source}[acmag] = 0
end
.endc
.end
