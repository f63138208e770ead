model block run: switch conduction against gate and channel voltage
.include $ROOT/benches/model/chain.sp
.include $ROOT/benches/common/lo_static.sp

* channel nodes held at v_chan, every gate held off but the one swept
vf_rf_p xtop.rf_p 0 {v_chan}
vf_rf_n xtop.rf_n 0 {v_chan}
vf_bb_i_p xtop.bb_i_p 0 {v_chan}
vf_bb_i_n xtop.bb_i_n 0 {v_chan}
vf_bb_q_p xtop.bb_q_p 0 {v_chan}
vf_bb_q_n xtop.bb_q_n 0 {v_chan}
vf_i1 xtop.xcore.gate_i1 0 0
vf_i2 xtop.xcore.gate_i2 0 0
vf_i3 xtop.xcore.gate_i3 0 0
vf_i4 xtop.xcore.gate_i4 0 0
vf_q1 xtop.xcore.gate_q1 0 0
vf_q2 xtop.xcore.gate_q2 0 0
vf_q3 xtop.xcore.gate_q3 0 0
vf_q4 xtop.xcore.gate_q4 0 0

* its ops are reached only by gmin stepping, so the direct attempt, which fails, is skipped
.options reltol=1e-6 abstol=1e-15 noopiter

.control
set wr_singlescale
set wr_vecnames

* sweep limits kept in the constant plot, which every later plot reads
let v_lo = 0
let v_hi = 0
let v_step = 0
op
let v_lo[0] = v(xtop.rf_p) - 0.3
let v_hi[0] = v(xtop.rf_p) + 0.3
let v_step[0] = v(xtop.rf_p) + 0.005

* s1 of mixer i against gate and drain, its source at v_chan
dc vf_i1 0.1 1.7 0.04 vf_rf_p $&v_lo $&v_hi 0.02
let i_sw = -i(vf_rf_p)
let v_drain = v(xtop.rf_p)
let v_source = v(xtop.bb_i_p)
wrdata switch_table.txt i_sw v_drain v_source

* the same with the source 0.1 V up, to check the split into two terminal currents
alter vf_bb_i_p = v_step + 0.095
dc vf_i1 0.9 1.7 0.08 vf_rf_p $&v_lo $&v_hi 0.05
let i_sw = -i(vf_rf_p)
let v_drain = v(xtop.rf_p)
let v_source = v(xtop.bb_i_p)
wrdata switch_check.txt i_sw v_drain v_source
alter vf_bb_i_p = v_step - 0.005

* each switch's conductance at 5 mV across, for its mismatch
alter vf_rf_p = v_step
alter vf_rf_n = v_step
foreach gate i1 i2 i3 i4 q1 q2 q3 q4
  dc vf_{$gate} 1.0 1.7 0.02
  let i_rf_p = -i(vf_rf_p)
  let i_rf_n = -i(vf_rf_n)
  wrdata switch_{$gate}.txt i_rf_p i_rf_n
end
.endc

* the switches' intrinsic capacitances, a second control block that tarmix/model.py writes beside the deck with
* each switch's device named from the netlist
.include switch_charge.spice
.end
