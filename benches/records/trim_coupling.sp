tarmix trim sensitivities, two tones below the lo
.include $ROOT/cells/core.spice
.include $ROOT/cells/tarmix.spice

.param flo=2.14g tlo={1/flo} tedge=25p
.param code_i=16 code_q=16 tstop=600n tone=1
* -30 dbm available per tone is 20 mv of emf
.param emf={20m*tone} f1={flo-190meg} f2={flo-195meg}

* supplies
vrf vdd_rf 0 {vdd}
vlo vdd_lo 0 {vdd}
vbb vdd_bb 0 {vdd}

* two tones from time zero through 50 ohm
vsrc src 0 dc 0 sin(0 {emf} {f1})
vsrc2 src2 src dc 0 sin(0 {emf} {f2})
rsrc src2 rf_in 50

* four-phase lo through 50 ohm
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

xtop rf_in lo_0 lo_90 lo_180 lo_270 out_i_p out_i_n out_q_p out_q_n
+ ti4 ti3 ti2 ti1 ti0 tq4 tq3 tq2 tq1 tq0 freeze vdd_rf vdd_lo vdd_bb 0 tarmix

.options method=gear reltol=1e-3
.save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)
.csparam tstop={tstop}
.tran 5p {tstop} {tstop-400n} 5p

.control
run

* im2 phasor at 5 mhz over one beat period, against the beat cos(2 pi 5meg t)
let vi = v(out_i_p) - v(out_i_n)
let vq = v(out_q_p) - v(out_q_n)
let wbeat = 2*pi*5e6
let vi_c = vi*cos(wbeat*time)
let vi_s = vi*sin(wbeat*time)
let vq_c = vq*cos(wbeat*time)
let vq_s = vq*sin(wbeat*time)
* the window before the last shows how far the run has settled
let tw0 = tstop - 400e-9
let tw1 = tstop - 200e-9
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
let im2_i_re_uv = acc_ic/100e-9*1e6
let im2_i_im_uv = -acc_is/100e-9*1e6
let im2_q_re_uv = acc_qc/100e-9*1e6
let im2_q_im_uv = -acc_qs/100e-9*1e6
let early_i_re_uv = early_ic/100e-9*1e6
let early_i_im_uv = -early_is/100e-9*1e6
let early_q_re_uv = early_qc/100e-9*1e6
let early_q_im_uv = -early_qs/100e-9*1e6
let dc_i_uv = dc_i*1e6
let dc_q_uv = dc_q*1e6
print im2_i_re_uv im2_i_im_uv im2_q_re_uv im2_q_im_uv
print early_i_re_uv early_i_im_uv early_q_re_uv early_q_im_uv dc_i_uv dc_q_uv
.endc
.end
