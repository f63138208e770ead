model block run: lnta drain current against gate and drain voltage
.include $ROOT/benches/model/chain.sp
.include $ROOT/benches/common/lo_static.sp

* the replica bias reaches the gate through rbias, so the gate can be held from outside
vf_gate xtop.xlnta.gate 0 {v_lna_gate}
vf_drain xtop.xlnta.drain 0 {v_lna_drain}

* its ops are reached only by gmin stepping, so the direct attempt, which fails, is skipped
.options reltol=1e-5 abstol=1e-14 noopiter

.control
set wr_singlescale
set wr_vecnames
op
let g_lo = v(xtop.xlnta.gate) - 0.2
let g_hi = v(xtop.xlnta.gate) + 0.2
let d_lo = v(xtop.xlnta.drain) - 0.5
let d_hi = v(xtop.xlnta.drain) + 0.5
dc vf_gate $&g_lo $&g_hi 0.01 vf_drain $&d_lo $&d_hi 0.1
let i_drain = -i(v.xtop.xlnta.vdrain)
let v_gs = v(xtop.xlnta.gate) - v(xtop.xlnta.source)
let v_drain = v(xtop.xlnta.drain)
wrdata lnta_table.txt i_drain v_gs v_drain
.endc
.end
