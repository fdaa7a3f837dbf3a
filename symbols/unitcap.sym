v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 3.75 -10 3.75 10 {}
L 4 -60 0 -3.75 0 {}
L 4 3.75 0 60 0 {}
L 4 -30 -30 30 -30 {dash=3}
L 4 30 -30 30 30 {dash=3}
L 4 -30 30 30 30 {dash=3}
L 4 -30 -30 -30 30 {dash=3}
L 4 0 30 0 60 {}
B 5 57.5 -2.5 62.5 2.5 {name=TOP dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=BOT dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
A 4 -25 0 21.25 -28 56 {}
T {BOT} -55 -14 0 0 0.15 0.15 {}
T {TOP} 55 -14 0 1 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
T {@name} -30 -55 0 0 0.2 0.2 {}
T {unitcap} 32 35 0 0 0.2 0.2 {}
