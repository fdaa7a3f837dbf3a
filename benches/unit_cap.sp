* unit_cap: top-to-bottom-plate capacitance of the active unit in unitcap

* bottom plate driven, top plate held at AC ground through a sense source
Xdut top bot 0 unitcap
Vtop top 0 dc 0
Vbot bot 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg
let cap = mag(i(vtop)) / (2 * pi * real(frequency)) * 1e15
let c_ff = cap
echo "c_ff = $&c_ff"
.endc
.end
