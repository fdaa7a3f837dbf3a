* switch_sweep: each device of the sampling switch on its own, schematic sizes, over inputs from 0 to VDD

.lib cornerMOShv.lib mos_tt
XN outn vdd in 0 sg13_hv_nmos w={wn}u l={ln}u ng={ng}
XP outp 0 in vdd sg13_hv_pmos w={wp}u l={lp}u ng={ng}
Vdd vdd 0 {vdd}
Vin in 0 0
Vsn outn in 1m
Vsp outp in 1m

.control
dc vin 0 {vdd} 0.033
wrdata {out} i(vsn) i(vsp)
.endc
.end
