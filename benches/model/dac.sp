model block run: gate bias of each dac half at the codes of code_mask
.include $ROOT/benches/model/chain.sp
.include $ROOT/benches/common/lo_static.sp
* each op is reached only by gmin stepping, so the direct attempt, which fails, is skipped
.options reltol=1e-4 noopiter
.csparam code_mask={code_mask}
.csparam vdd_pins={vdd}

.control
* both dacs stepped together, each code from its own op, so a code's values do not depend on the others run
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let wanted = floor(code_mask/2^$code) - 2*floor(code_mask/2^($code + 1))
  if wanted > 0.5
    foreach bit 0 1 2 3 4
      let pin_v = vdd_pins*(floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))
      alter vti{$bit} = pin_v
      alter vtq{$bit} = pin_v
    end
    op
    let vg_ip_{$code} = v(xtop.vg_ip)
    let vg_in_{$code} = v(xtop.vg_in)
    let vg_qp_{$code} = v(xtop.vg_qp)
    let vg_qn_{$code} = v(xtop.vg_qn)
    print vg_ip_{$code} vg_in_{$code} vg_qp_{$code} vg_qn_{$code}
  end
end
.endc
.end
