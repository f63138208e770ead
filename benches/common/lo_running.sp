* four-phase 25% lo at flo through 50 ohm, phase 0 high from time zero
.param tlo={1/flo} tedge=25p
vlo0 lo0 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/4-tedge} {tlo})
vlo1 lo1 0 pulse(0 {vdd} {tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
vlo2 lo2 0 pulse(0 {vdd} {tlo/2} {tedge} {tedge} {tlo/4-tedge} {tlo})
vlo3 lo3 0 pulse(0 {vdd} {3*tlo/4} {tedge} {tedge} {tlo/4-tedge} {tlo})
rlo0 lo0 lo_0 50
rlo1 lo1 lo_90 50
rlo2 lo2 lo_180 50
rlo3 lo3 lo_270 50
