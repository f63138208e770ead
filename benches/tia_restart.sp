tarmix tia recovery with outputs and inputs held at the supply, lo static
.include $ROOT/cells/core.spice
.include $ROOT/cells/tarmix.spice

vrf vdd_rf 0 {vdd}
vlo vdd_lo 0 {vdd}
vbb vdd_bb 0 {vdd}

vsrc src 0 dc 0
rsrc src rf_in 50

.include $ROOT/benches/common/lo_static.sp
vhi hi 0 {vdd}

.include $ROOT/benches/common/baseband_load.sp

xtop rf_in lo_0 lo_90 lo_180 lo_270 out_i_p out_i_n out_q_p out_q_n
+ hi 0 0 0 0 hi 0 0 0 0 0 vdd_rf vdd_lo vdd_bb 0 tarmix

* baseband nodes held at the supply through 1 ohm, which fades out between 1 and 2 ns
* the hold is part of the circuit, so every initial solution keeps it, where .ic was dropped
* by the transient fallback that the operating point takes at the cold slow corners
vfade fade 0 pwl(0 1 1n 1 2n 0)
bhold_oip out_i_p 0 i = v(fade)*(v(out_i_p) - v(vdd_bb))
bhold_oin out_i_n 0 i = v(fade)*(v(out_i_n) - v(vdd_bb))
bhold_oqp out_q_p 0 i = v(fade)*(v(out_q_p) - v(vdd_bb))
bhold_oqn out_q_n 0 i = v(fade)*(v(out_q_n) - v(vdd_bb))
bhold_iip xtop.bb_i_p 0 i = v(fade)*(v(xtop.bb_i_p) - v(vdd_bb))
bhold_iin xtop.bb_i_n 0 i = v(fade)*(v(xtop.bb_i_n) - v(vdd_bb))
bhold_iqp xtop.bb_q_p 0 i = v(fade)*(v(xtop.bb_q_p) - v(vdd_bb))
bhold_iqn xtop.bb_q_n 0 i = v(fade)*(v(xtop.bb_q_n) - v(vdd_bb))
.nodeset v(xtop.xbias.vbn)=0.35 v(xtop.xbias.vbp)={vdd-0.6}

.options method=gear reltol=1e-4

.control
save v(xtop.vcm) v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)
tran 1n 3u 0 1n
let cm_i = abs((v(out_i_p) + v(out_i_n))/2 - v(xtop.vcm))
let cm_q = abs((v(out_q_p) + v(out_q_n))/2 - v(xtop.vcm))
let cm_worst = (cm_i + cm_q + abs(cm_i - cm_q))/2
let start_mv = 1000*cm_worst[0]
* nearer tia's start from vcm, so a dropped hold fails its row
let cm_near = (cm_i + cm_q - abs(cm_i - cm_q))/2
let start_v = cm_near[0]
let n = length(cm_worst)
let tia_cm_error_mv = 1000*cm_worst[n-1]

* last time outside a 10 mV band
let k = n - 1
let first_good = n - 1
while k >= 0
  if cm_worst[k] > 0.01
    break
  end
  let first_good = k
  let k = k - 1
end
let recover_ns = 1e9*time[first_good]
print start_v start_mv tia_cm_error_mv recover_ns
.endc
.end
