model block run: small-signal transfers around the static receiver
.include $ROOT/benches/model/chain.sp
.include $ROOT/benches/common/lo_static.sp

* mixer ports driven through 1 F, so the operating point stays the receiver's own
vp_rf_p xtop.rf_p n_rf_p dc 0 ac 0
vp_rf_n xtop.rf_n n_rf_n dc 0 ac 0
vp_bb_i_p xtop.bb_i_p n_bb_i_p dc 0 ac 0
vp_bb_i_n xtop.bb_i_n n_bb_i_n dc 0 ac 0
vp_bb_q_p xtop.bb_q_p n_bb_q_p dc 0 ac 0
vp_bb_q_n xtop.bb_q_n n_bb_q_n dc 0 ac 0
cp_rf_p n_rf_p 0 1
cp_rf_n n_rf_n 0 1
cp_bb_i_p n_bb_i_p 0 1
cp_bb_i_n n_bb_i_n 0 1
cp_bb_q_p n_bb_q_p 0 1
cp_bb_q_n n_bb_q_n 0 1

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
.options reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
foreach source vsrc vp_rf_p vp_rf_n vp_bb_i_p vp_bb_i_n vp_bb_q_p vp_bb_q_n iinj_lna iinj_i_d1_p iinj_i_d1_n iinj_i_o2_p iinj_i_o2_n iinj_q_d1_p iinj_q_d1_n iinj_q_o2_p iinj_q_o2_n
  alter @{$source}[acmag] = 1
  * span 0 is one point at 1 khz, which stands for dc, span 1 the grid from 5 mhz up
  foreach span 0 1
    let f_lo = 1e3 + $span*(5e6 - 1e3)
    let f_hi = 1e3 + $span*(ac_top - 1e3)
    let points = 1 + $span*(ac_points - 1)
    ac lin $&points $&f_lo $&f_hi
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
    wrdata ac_{$source}_{$span}.txt i_rf_p i_rf_n i_bb_i_p i_bb_i_n i_bb_q_p i_bb_q_n lna_vgs lna_vdr out_i out_q
+ v(xtop.xtia_i.d1_p) v(xtop.xtia_i.d1_n) v(xtop.xtia_i.o2_p) v(xtop.xtia_i.o2_n)
+ v(xtop.xtia_q.d1_p) v(xtop.xtia_q.d1_n) v(xtop.xtia_q.o2_p) v(xtop.xtia_q.o2_n)
+ v(xtop.bb_i_p) v(xtop.bb_i_n) v(xtop.bb_q_p) v(xtop.bb_q_n)
  end
  alter @{$source}[acmag] = 0
end
.endc
.end
