tarmix trim dac transfer, tia offset and switch imbalance under mismatch
.include $ROOT/cells/core.spice
.include $ROOT/cells/tarmix.spice

vrf vdd_rf 0 {vdd}
vlo vdd_lo 0 {vdd}
vbb vdd_bb 0 {vdd}

vsrc src 0 dc 0
rsrc src rf_in 50

* lo static, freeze low
.include $ROOT/benches/common/lo_static.sp
vfz freeze 0 0

* trim pins at mid-scale, stepped by the control block
vti4 ti4 0 {vdd}
vti3 ti3 0 0
vti2 ti2 0 0
vti1 ti1 0 0
vti0 ti0 0 0
vtq4 tq4 0 {vdd}
vtq3 tq3 0 0
vtq2 tq2 0 0
vtq1 tq1 0 0
vtq0 tq0 0 0

.include $ROOT/benches/common/baseband_load.sp

xtop rf_in lo_0 lo_90 lo_180 lo_270 out_i_p out_i_n out_q_p out_q_n
+ ti4 ti3 ti2 ti1 ti0 tq4 tq3 tq2 tq1 tq0 freeze vdd_rf vdd_lo vdd_bb 0 tarmix

* switch quads on their own, every gate at the running on-level
* the chain's switches are all off with the lo static, so their imbalance is taken here.
* the mixer is part of the drawn core, so its schematic is read in for these two
.include $ROOT/cells/mixer.spice
xmix_i mi_rf_p mi_rf_n mi_bb_p mi_bb_n gate gate gate gate 0 mixer
xmix_q mq_rf_p mq_rf_n mq_bb_p mq_bb_n gate gate gate gate 0 mixer
vgate gate 0 {vdd}
vmi_rf_p mi_rf_p 0 {vdd/3}
vmi_rf_n mi_rf_n 0 {vdd/3}
vmi_bb_p mi_bb_p 0 {vdd/3}
vmi_bb_n mi_bb_n 0 {vdd/3}
vmq_rf_p mq_rf_p 0 {vdd/3}
vmq_rf_n mq_rf_n 0 {vdd/3}
vmq_bb_p mq_bb_p 0 {vdd/3}
vmq_bb_n mq_bb_n 0 {vdd/3}

.options reltol=1e-4

.control
define hi2(a, b) (a + b + abs(a - b))/2
define lo2(a, b) (a + b - abs(a - b))/2

* results are kept in the constant plot, which every later op plot can read
let vsup = 0
let vcm = 0
let vgb = 0
let vgate_on = 0
let vds = 0.01
let dvg = 0.01
let offset_i = 0
let offset_q = 0
let g_mi = vector(8)
let g_mq = vector(8)
let dac_i_mv = vector(32)
let dac_q_mv = vector(32)

* tia output offset at mid-scale
op
let vsup[0] = v(vdd_bb)
let vcm[0] = v(xtop.vcm)
let vgb[0] = v(xtop.vgb)
let offset_i[0] = 1000*(v(out_i_p) - v(out_i_n))
let offset_q[0] = 1000*(v(out_q_p) - v(out_q_n))

* switch conductances
* one rf pin at a time is raised by vds, so only its two switches conduct, each into its own
* baseband source. g holds s1 to s4 at the lower gate level, then at the higher one.
* the ac coupling centres the 25%-duty gate waveform on vgb, so its plateau sits three quarters
* of the coupled swing above vgb. with the lo running at tt the swing is about 0.92 vdd and the
* plateau rises from 1.40 to 1.46 V (dcop transient), so the gate is set to its middle
let vgate_on[0] = vgb + 0.75*0.92*vsup
foreach level 0 1
  foreach rf 0 1
    let gate_v = vgate_on + ($level - 0.5)*dvg
    let rf_p_v = vcm - vds/2 + vds*(1 - $rf)
    let rf_n_v = vcm - vds/2 + vds*$rf
    let bb_v = vcm - vds/2
    alter vgate = gate_v
    foreach mix mi mq
      alter v{$mix}_rf_p = rf_p_v
      alter v{$mix}_rf_n = rf_n_v
      alter v{$mix}_bb_p = bb_v
      alter v{$mix}_bb_n = bb_v
    end
    op
    * rf_p feeds s1 into bb_p and s3 into bb_n, rf_n feeds s4 into bb_p and s2 into bb_n
    foreach mix mi mq
      let g_{$mix}[3*$rf + 4*$level] = i(v{$mix}_bb_p)/vds
      let g_{$mix}[2 - $rf + 4*$level] = i(v{$mix}_bb_n)/vds
    end
  end
end

* dac transfer, both dacs stepped together
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach bit 0 1 2 3 4
    let pin_v = vsup*(floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))
    alter vti{$bit} = pin_v
    alter vtq{$bit} = pin_v
  end
  op
  let dac_i_mv[$code] = 1000*(v(xtop.vg_ip) - v(xtop.vg_in))
  let dac_q_mv[$code] = 1000*(v(xtop.vg_qp) - v(xtop.vg_qn))
end

* tia offsets
let tia_i_offset_mv = offset_i
let tia_q_offset_mv = offset_q
let tia_offset_mv = hi2(abs(tia_i_offset_mv), abs(tia_q_offset_mv))
print tia_i_offset_mv tia_q_offset_mv tia_offset_mv

* dac steps and ranges
foreach dac i q
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let dac_{$dac}_code_{$code}_mv = dac_{$dac}_mv[$code]
    print dac_{$dac}_code_{$code}_mv
  end
  let dac_{$dac}_step_min_mv = vecmin(dac_{$dac}_mv[1,31] - dac_{$dac}_mv[0,30])
  let dac_{$dac}_range_mv = dac_{$dac}_mv[31] - dac_{$dac}_mv[0]
  print dac_{$dac}_step_min_mv dac_{$dac}_range_mv
end
let dac_step_min_mv = lo2(dac_i_step_min_mv, dac_q_step_min_mv)
print dac_step_min_mv

* switch imbalance as a gate offset of s1 and s4 against s2 and s3
* a positive offset means s1 and s4 conduct more. a higher code raises vg_p, which feeds s1 and s4,
* so a positive offset is cancelled near code 16 - offset_codes
let vgate_on_v = vgate_on + 0
print vgate_on_v
foreach mix i q
  let g = g_m{$mix}
  let g_mid = (g[0,3] + g[4,7])/2
  let slope = (g[4,7] - g[0,3])/dvg
  let mix_{$mix}_g1_ms = 1000*g_mid[0]
  let mix_{$mix}_g2_ms = 1000*g_mid[1]
  let mix_{$mix}_g3_ms = 1000*g_mid[2]
  let mix_{$mix}_g4_ms = 1000*g_mid[3]
  let mix_{$mix}_slope_ms_per_v = 1000*mean(slope)
  let mix_{$mix}_offset_mv = 2000*(g_mid[0] + g_mid[3] - g_mid[1] - g_mid[2])/(4*mean(slope))
  let mix_{$mix}_offset_codes = mix_{$mix}_offset_mv/0.5
  print mix_{$mix}_g1_ms mix_{$mix}_g2_ms mix_{$mix}_g3_ms mix_{$mix}_g4_ms mix_{$mix}_slope_ms_per_v
  print mix_{$mix}_offset_mv mix_{$mix}_offset_codes
end
.endc
.end
