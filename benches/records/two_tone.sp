tarmix two tones below the lo, phasors at the baseband offset
.include $ROOT/cells/core.spice
.include $ROOT/cells/tarmix.spice

.param flo=2.14g tlo={1/flo} tedge=25p
.param code_i=16 code_q=16 tstop=600n twin=200n fbb=5meg
* tone offsets below the lo, available power per tone, tone2=0 for a single tone
.param off1=190meg off2=195meg dbm1=-30 dbm2=-30 tone2=1
* tone 1 from time zero, or from ton1 after a linear ramp of tramp1 when ton1 is above zero. a ramp of
* whole periods of off1 starts the tone's beat at baseband without a kick that the tia pole would hold
.param ton1=0 tramp1={1/off1}
* start of the saved waveforms, ton1-2*twin for the dc step of tone 1
.param tsave={tstop-2*twin}
.param emf1={sqrt(0.4*pow(10, dbm1/10))} emf2={tone2*sqrt(0.4*pow(10, dbm2/10))}
.param f1={flo-off1} f2={flo-off2}

* supplies
vrf vdd_rf 0 {vdd}
vlo vdd_lo 0 {vdd}
vbb vdd_bb 0 {vdd}

* two tones through 50 ohm
.if (ton1 == 0)
vsrc src 0 dc 0 sin(0 {emf1} {f1})
.else
bsrc src 0 v = {emf1}*sin(2*pi*{f1}*time)*min(1, max(0, (time - {ton1})/{tramp1}))
.endif
vsrc2 src2 src dc 0 sin(0 {emf2} {f2})
rsrc src2 rf_in 50

* four-phase lo through 50 ohm, low at the operating point
vlo0 lo0 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/4-tedge} {tlo})
vlo1 lo1 0 pulse(0 {vdd} {tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
vlo2 lo2 0 pulse(0 {vdd} {tlo/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
vlo3 lo3 0 pulse(0 {vdd} {3*tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
rlo0 lo0 lo_0 50
rlo1 lo1 lo_90 50
rlo2 lo2 lo_180 50
rlo3 lo3 lo_270 50

* trim codes, offset binary
vti4 ti4 0 {vdd*(floor(code_i/16)-2*floor(code_i/32))}
vti3 ti3 0 {vdd*(floor(code_i/8)-2*floor(code_i/16))}
vti2 ti2 0 {vdd*(floor(code_i/4)-2*floor(code_i/8))}
vti1 ti1 0 {vdd*(floor(code_i/2)-2*floor(code_i/4))}
vti0 ti0 0 {vdd*(code_i-2*floor(code_i/2))}
vtq4 tq4 0 {vdd*(floor(code_q/16)-2*floor(code_q/32))}
vtq3 tq3 0 {vdd*(floor(code_q/8)-2*floor(code_q/16))}
vtq2 tq2 0 {vdd*(floor(code_q/4)-2*floor(code_q/8))}
vtq1 tq1 0 {vdd*(floor(code_q/2)-2*floor(code_q/4))}
vtq0 tq0 0 {vdd*(code_q-2*floor(code_q/2))}
vfz freeze 0 0

.include $ROOT/benches/common/baseband_load.sp

* xtop must stay the first instance, so that a seed draws the same mismatch as in the mismatch bench
xtop rf_in lo_0 lo_90 lo_180 lo_270 out_i_p out_i_n out_q_p out_q_n
+ ti4 ti3 ti2 ti1 ti0 tq4 tq3 tq2 tq1 tq0 freeze vdd_rf vdd_lo vdd_bb 0 tarmix

.options method=gear reltol=1e-3
.save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)
.save v(xtop.vg_ip) v(xtop.vg_in) v(xtop.vg_qp) v(xtop.vg_qn)
.csparam tstop={tstop} twin={twin} fbb={fbb} ton1={ton1}
.tran 5p {tstop} {tsave} 5p

.control
* operating point with the lo static, read as in the mismatch bench
option reltol=1e-4
op
let tia_i_offset_mv = 1000*(v(out_i_p) - v(out_i_n))
let tia_q_offset_mv = 1000*(v(out_q_p) - v(out_q_n))
let dac_i_mv = 1000*(v(xtop.vg_ip) - v(xtop.vg_in))
let dac_q_mv = 1000*(v(xtop.vg_qp) - v(xtop.vg_qn))
print tia_i_offset_mv tia_q_offset_mv dac_i_mv dac_q_mv
option reltol=1e-3
run

* phasor at fbb over the last window, against cos(2 pi fbb t)
let vi = v(out_i_p) - v(out_i_n)
let vq = v(out_q_p) - v(out_q_n)
let wbb = 2*pi*fbb
let vi_c = vi*cos(wbb*time)
let vi_s = vi*sin(wbb*time)
let vq_c = vq*cos(wbb*time)
let vq_s = vq*sin(wbb*time)
* the window before the last shows how far the run has settled
let tw0 = tstop - 2*twin
let tw1 = tstop - twin
let tw2 = tstop
meas tran acc_ic integ vi_c from=$&tw1 to=$&tw2
meas tran acc_is integ vi_s from=$&tw1 to=$&tw2
meas tran acc_qc integ vq_c from=$&tw1 to=$&tw2
meas tran acc_qs integ vq_s from=$&tw1 to=$&tw2
meas tran early_ic integ vi_c from=$&tw0 to=$&tw1
meas tran early_is integ vi_s from=$&tw0 to=$&tw1
meas tran early_qc integ vq_c from=$&tw0 to=$&tw1
meas tran early_qs integ vq_s from=$&tw0 to=$&tw1
meas tran dc_i avg vi from=$&tw1 to=$&tw2
meas tran dc_q avg vq from=$&tw1 to=$&tw2
let scale = 2e6/twin
let bb_i_re_uv = acc_ic*scale
let bb_i_im_uv = -acc_is*scale
let bb_q_re_uv = acc_qc*scale
let bb_q_im_uv = -acc_qs*scale
let early_i_re_uv = early_ic*scale
let early_i_im_uv = -early_is*scale
let early_q_re_uv = early_qc*scale
let early_q_im_uv = -early_qs*scale
let dc_i_uv = dc_i*1e6
let dc_q_uv = dc_q*1e6
print bb_i_re_uv bb_i_im_uv bb_q_re_uv bb_q_im_uv
print early_i_re_uv early_i_im_uv early_q_re_uv early_q_im_uv dc_i_uv dc_q_uv

* dc of each output in the two windows before ton1 and in the window before the last
if ton1 > 0
  let tb0 = ton1 - 2*twin
  let tb1 = ton1 - twin
  meas tran off_early_i avg vi from=$&tb0 to=$&tb1
  meas tran off_early_q avg vq from=$&tb0 to=$&tb1
  meas tran off_i avg vi from=$&tb1 to=$&ton1
  meas tran off_q avg vq from=$&tb1 to=$&ton1
  meas tran on_early_i avg vi from=$&tw0 to=$&tw1
  meas tran on_early_q avg vq from=$&tw0 to=$&tw1
  let off_early_i_uv = off_early_i*1e6
  let off_early_q_uv = off_early_q*1e6
  let off_i_uv = off_i*1e6
  let off_q_uv = off_q*1e6
  let on_early_i_uv = on_early_i*1e6
  let on_early_q_uv = on_early_q*1e6
  print off_early_i_uv off_early_q_uv off_i_uv off_q_uv on_early_i_uv on_early_q_uv
end
.endc
.end
