* triode_fit: drain current of one device at 1 mV and two gate voltages, for a square-law hand calculation

.lib cornerMOShv.lib mos_tt
XM d g 0 0 {model} w={w}u l={l}u ng={ng}
Vd d 0 {vd}
Vg g 0 {vg1}

.control
op
echo "i1 = $&i(vd)"
alter vg dc={vg2}
op
echo "i2 = $&i(vd)"
.endc
.end
