model block run: switch gate waveforms with the lo running
.param flo=2.14g
.include $ROOT/benches/model/chain.sp
.include $ROOT/benches/common/lo_running.sp

* the gates' mean settles with rb and cc, so only the shape of the last periods is used
.options method=gear reltol=1e-4
.save v(xtop.xcore.gate_i1) v(xtop.xcore.gate_i2) v(xtop.xcore.gate_i3) v(xtop.xcore.gate_i4)
+ v(xtop.xcore.gate_q1) v(xtop.xcore.gate_q2) v(xtop.xcore.gate_q3) v(xtop.xcore.gate_q4)
.tran 1p 4n 3n 2p

.control
set wr_singlescale
set wr_vecnames
run
linearize
wrdata gate.txt v(xtop.xcore.gate_i1) v(xtop.xcore.gate_i2) v(xtop.xcore.gate_i3) v(xtop.xcore.gate_i4)
+ v(xtop.xcore.gate_q1) v(xtop.xcore.gate_q2) v(xtop.xcore.gate_q3) v(xtop.xcore.gate_q4)
.endc
.end
