model block run: tia input pair and output stage against their voltages
.include $ROOT/benches/model/chain.sp
.include $ROOT/benches/common/lo_static.sp

* loops of both tias broken at their inputs, first-stage outputs and outputs
vf_bb_i_p xtop.bb_i_p 0 {v_i_in_p}
vf_bb_i_n xtop.bb_i_n 0 {v_i_in_n}
vf_i_d1_p xtop.xtia_i.d1_p 0 {v_i_d1_p}
vf_i_d1_n xtop.xtia_i.d1_n 0 {v_i_d1_n}
vf_i_o2_p xtop.xtia_i.o2_p 0 {v_i_o2_p}
vf_i_o2_n xtop.xtia_i.o2_n 0 {v_i_o2_n}
vf_bb_q_p xtop.bb_q_p 0 {v_q_in_p}
vf_bb_q_n xtop.bb_q_n 0 {v_q_in_n}
vf_q_d1_p xtop.xtia_q.d1_p 0 {v_q_d1_p}
vf_q_d1_n xtop.xtia_q.d1_n 0 {v_q_d1_n}
vf_q_o2_p xtop.xtia_q.o2_p 0 {v_q_o2_p}
vf_q_o2_n xtop.xtia_q.o2_n 0 {v_q_o2_n}

* its ops are reached only by gmin stepping, so the direct attempt, which fails, is skipped
.options reltol=1e-5 noopiter

.control
set wr_singlescale
set wr_vecnames

* input pairs: current into both first-stage outputs over a grid of the two inputs
foreach tia i q
  op
  let p_lo = v(xtop.bb_{$tia}_p) - 0.2
  let p_hi = v(xtop.bb_{$tia}_p) + 0.2
  let n_lo = v(xtop.bb_{$tia}_n) - 0.2
  let n_hi = v(xtop.bb_{$tia}_n) + 0.2
  dc vf_bb_{$tia}_p $&p_lo $&p_hi 0.02 vf_bb_{$tia}_n $&n_lo $&n_hi 0.02
  let i_d1_p = i(vf_{$tia}_d1_p)
  let i_d1_n = i(vf_{$tia}_d1_n)
  let v_in_p = v(xtop.bb_{$tia}_p)
  let v_in_n = v(xtop.bb_{$tia}_n)
  wrdata tia_{$tia}_pair.txt i_d1_p i_d1_n v_in_p v_in_n
end

* output stages: current into each output against its own voltage and its gate
foreach tia i q
  foreach side p n
    op
    let o_lo = v(xtop.xtia_{$tia}.o2_{$side}) - 0.3
    let o_hi = v(xtop.xtia_{$tia}.o2_{$side}) + 0.3
    let g_lo = v(xtop.xtia_{$tia}.d1_{$side}) - 0.1
    let g_hi = v(xtop.xtia_{$tia}.d1_{$side}) + 0.1
    dc vf_{$tia}_o2_{$side} $&o_lo $&o_hi 0.05 vf_{$tia}_d1_{$side} $&g_lo $&g_hi 0.02
    let i_o2 = i(vf_{$tia}_o2_{$side})
    let v_o2 = v(xtop.xtia_{$tia}.o2_{$side})
    let v_d1 = v(xtop.xtia_{$tia}.d1_{$side})
    wrdata tia_{$tia}_out_{$side}.txt i_o2 v_o2 v_d1
  end
end
.endc
.end
