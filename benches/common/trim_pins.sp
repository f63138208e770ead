* trim code pins, offset binary, from the parameters code_i and code_q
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
