* mirror_ratio: output current of the mirror against its finger ratio, output at the diode voltage

* 20 uA into the diode; OUT copies V(IN) through a follower, and Vsense reads the output current
Xdut in out 0 mirror
Vdd vdd 0 {vdd}
Iref vdd in 20u
Efollow copy 0 in 0 1
Vsense copy out 0

.control
op
* the default finger ratio, out-fingers over fingers
let ratio = 2
let iin_ua = 20
let iout_ua = i(vsense) * 1e6
let ratio_out = iout_ua / iin_ua
let error_pct = abs(ratio_out / ratio - 1) * 100
echo "iout_ua = $&iout_ua"
echo "ratio_out = $&ratio_out"
echo "vdiode = $&v(in)"
echo "error_pct = $&error_pct"
.endc
.end
