* switch_ron: on-resistance of the sampling switch over inputs from 0 to VDD

* switch closed; OUT held 1 mV above IN, so the current through Vsense gives the resistance
Xdut in out ck ckb vdd 0 switch
Vdd vdd 0 {vdd}
Vck ck 0 {vdd}
Vckb ckb 0 0
Vfrac frac 0 0
Ein in 0 frac 0 {vdd}
Vsense out in 1m

.control
dc vfrac 0 1 0.01
let ron = 1m / abs(i(vsense)) / 1k
meas dc ron_kohm max ron
meas dc ron0_kohm find ron at = 0
meas dc ronvdd_kohm find ron at = 1
.endc
.end
