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
L 4 -20 -25 20 -25 {}
L 4 -15 -30 15 -30 {}
L 4 -40 -15 -15 -15 {}
L 4 -15 -25 -15 -15 {}
L 4 15 -15 40 -15 {}
L 4 15 -25 15 -15 {}
L 4 -20 25 20 25 {}
L 4 -15 30 15 30 {}
L 4 -40 15 -15 15 {}
L 4 -15 15 -15 25 {}
L 4 15 15 40 15 {}
L 4 15 15 15 25 {}
L 4 -80 -60 0 -60 {}
L 4 0 -60 0 -38 {}
L 4 -80 60 0 60 {}
L 4 0 30 0 60 {}
L 4 -40 -15 -40 15 {}
L 4 40 -15 40 15 {}
L 4 -80 0 -40 0 {}
L 4 40 0 80 0 {}
L 4 -30 -50 30 -50 {dash=3}
L 4 30 -50 30 -5 {dash=3}
L 4 -30 -5 30 -5 {dash=3}
L 4 -30 -50 -30 -5 {dash=3}
L 4 -30 5 30 5 {dash=3}
L 4 30 5 30 50 {dash=3}
L 4 -30 50 30 50 {dash=3}
L 4 -30 5 -30 50 {dash=3}
L 4 20 -80 20 -50 {}
L 4 20 50 20 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=CK dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=CKB dir=in}
B 5 17.5 -82.5 22.5 -77.5 {name=VDD dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=VSS dir=inout}
A 4 0 -34 4 0 360 {}
A 4 -40 0 2.5 0 360 {fill=true}
A 4 40 0 2.5 0 360 {fill=true}
T {CKB} -75 -74 0 0 0.15 0.15 {}
T {IN} -75 -14 0 0 0.15 0.15 {}
T {CK} -75 46 0 0 0.15 0.15 {}
T {OUT} 75 -14 0 1 0.15 0.15 {}
T {VDD} 25 -80 0 0 0.15 0.15 {}
T {VSS} 25 65 0 0 0.15 0.15 {}
T {@name} -80 -100 0 0 0.2 0.2 {}
T {switch} 40 30 0 0 0.2 0.2 {}
