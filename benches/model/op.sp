model block run: operating point and dac transfer
.include $ROOT/benches/model/chain.sp
.include $ROOT/benches/common/lo_static.sp
* the op is reached only by gmin stepping here, so the direct attempt, which fails, is skipped
.options reltol=1e-4 noopiter

.control
op
let vcm = v(xtop.vcm)
let vgb = v(xtop.vgb)
let v_rf_p = v(xtop.rf_p)
let v_rf_n = v(xtop.rf_n)
let v_lna_gate = v(xtop.xlnta.gate)
let v_lna_drain = v(xtop.xlnta.drain)
let i_lna_drain = -i(v.xtop.xlnta.vdrain)
let offset_i = v(out_i_p) - v(out_i_n)
let offset_q = v(out_q_p) - v(out_q_n)
print vcm vgb v_rf_p v_rf_n v_lna_gate v_lna_drain i_lna_drain offset_i offset_q
foreach tia i q
  let v_{$tia}_in_p = v(xtop.bb_{$tia}_p)
  let v_{$tia}_in_n = v(xtop.bb_{$tia}_n)
  let v_{$tia}_d1_p = v(xtop.xtia_{$tia}.d1_p)
  let v_{$tia}_d1_n = v(xtop.xtia_{$tia}.d1_n)
  let v_{$tia}_o2_p = v(xtop.xtia_{$tia}.o2_p)
  let v_{$tia}_o2_n = v(xtop.xtia_{$tia}.o2_n)
  print v_{$tia}_in_p v_{$tia}_in_n v_{$tia}_d1_p v_{$tia}_d1_n v_{$tia}_o2_p v_{$tia}_o2_n
end
.endc
.end
