tarmix conversion gain, power
.param flo=2.14g emf=2m
.include $ROOT/benches/common/lo_running.sp

* windows in lo periods, kept equal to those in the control block
* the no-tone window opens 300 periods after the lo starts, because the offset that the lo brings settles with the tia pole.
* with trim codes 31 and 0 at ss_cold it is there within 40 uV of its value at 1.2 us, under 0.1% of the tone's output
* the tone settles for 600 periods, 5.8 times the slowest corner's tia pole
.param ton={350*tlo} tstop={1050*tlo}

* supplies
vrf vdd_rf 0 {vdd}
vlo vdd_lo 0 {vdd}
vbb vdd_bb 0 {vdd}

* rf source, turned on at ton
vsrc src 0 dc 0 sin(0 {emf} {flo} {ton})
rsrc src rf_in 50

* trim at mid-scale, freeze off
vhi hi 0 {vdd}
vfz freeze 0 0

.include $ROOT/benches/common/baseband_load.sp

xtop rf_in lo_0 lo_90 lo_180 lo_270 out_i_p out_i_n out_q_p out_q_n
+ hi 0 0 0 0 hi 0 0 0 0 freeze vdd_rf vdd_lo vdd_bb 0 tarmix

* reltol 1e-3 read the same gain within 0.01 dB as 1e-4 at tt, in 70% of the time
.options method=gear reltol=1e-3
.save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n) v(vdd_rf) i(vrf) i(vlo) i(vbb)
.tran 5p {tstop} 0 5p

.control
run
let vi = v(out_i_p) - v(out_i_n)
let vq = v(out_q_p) - v(out_q_n)
let tlo = 1/2.14e9
let t0 = 300*tlo
let t1 = 350*tlo
let t2 = 950*tlo
let t3 = 1050*tlo
meas tran vi_off avg vi from=$&t0 to=$&t1
meas tran vq_off avg vq from=$&t0 to=$&t1
meas tran vi_on avg vi from=$&t2 to=$&t3
meas tran vq_on avg vq from=$&t2 to=$&t3
meas tran irf avg i(vrf) from=$&t2 to=$&t3
meas tran ilo avg i(vlo) from=$&t2 to=$&t3
meas tran ibb avg i(vbb) from=$&t2 to=$&t3
let vsup = v(vdd_rf)
let amp = sqrt((vi_on - vi_off)^2 + (vq_on - vq_off)^2)
* referred to emf/2, 1 mV
let gain_db = 20*log10(amp/1m)
let power_mw = -(irf + ilo + ibb)*vsup[0]*1000
let offset_i_mv = vi_off*1000
let offset_q_mv = vq_off*1000
print gain_db power_mw offset_i_mv offset_q_mv
.endc
.end
