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
L 4 -20 -15 -20 15 {}
L 4 -25 -20 -25 20 {}
L 4 -40 -20 -25 -20 {}
L 4 -40 20 -25 20 {}
L 4 20 -15 20 15 {}
L 4 25 -20 25 20 {}
L 4 25 -20 40 -20 {}
L 4 25 20 40 20 {}
L 4 -20 0 20 0 {}
L 4 0 -40 0 0 {}
L 4 -40 -40 0 -40 {}
L 4 -40 -40 -40 -20 {}
L 4 -80 -40 -40 -40 {}
L 4 40 -40 40 -20 {}
L 4 40 -40 80 -40 {}
L 4 -40 20 -40 40 {}
L 4 -40 40 40 40 {}
L 4 40 20 40 40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IN dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=OUT dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
A 4 0 0 2.5 0 360 {fill=true}
A 4 -40 -40 2.5 0 360 {fill=true}
A 4 0 40 2.5 0 360 {fill=true}
P 4 4 -35 17.5 -40 20 -35 22.5 -35 17.5 {fill=true}
P 4 4 35 17.5 40 20 35 22.5 35 17.5 {fill=true}
T {1:2} 0 12 0 0 0.15 0.15 {hcenter=true}
T {IN} -75 -54 0 0 0.15 0.15 {}
T {OUT} 75 -54 0 1 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
T {@name} -80 -80 0 0 0.2 0.2 {}
T {mirror} 35 45 0 0 0.2 0.2 {}
