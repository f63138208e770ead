* receiver with the lo static, shared by the model's block runs
vrf vdd_rf 0 {vdd}
vlo vdd_lo 0 {vdd}
vbb vdd_bb 0 {vdd}

* source, its emf set by the ac runs
vsrc src 0 dc 0 ac 0
rsrc src rf_in 50

vfz freeze 0 0
.include $ROOT/benches/common/trim_pins.sp
.include $ROOT/benches/common/baseband_load.sp

xtop rf_in lo_0 lo_90 lo_180 lo_270 out_i_p out_i_n out_q_p out_q_n
+ ti4 ti3 ti2 ti1 ti0 tq4 tq3 tq2 tq1 tq0 freeze vdd_rf vdd_lo vdd_bb 0 tarmix
