tarmix drawn values of every device, printed after one op of the receiver
.include $ROOT/benches/model/chain.sp
.include $ROOT/benches/common/lo_static.sp
* the op is reached only by gmin stepping, so the direct attempt, which fails, is skipped
.options reltol=1e-4 noopiter
* the print lines, one per device, written beside the deck
.include draws_probe.spice
.end
