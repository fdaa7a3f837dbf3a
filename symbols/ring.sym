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
L 4 -10 -55 -10 -25 {}
L 4 -5 -60 -5 -20 {}
L 4 -5 -60 10 -60 {}
L 4 -5 -20 10 -20 {}
L 4 -10 25 -10 55 {}
L 4 -5 20 -5 60 {}
L 4 -5 20 10 20 {}
L 4 -5 60 10 60 {}
L 4 10 -20 10 20 {}
L 4 -80 0 10 0 {}
L 4 -80 -40 -10 -40 {}
L 4 -80 40 -10 40 {}
L 4 10 -60 80 -60 {}
L 4 10 60 80 60 {}
L 4 -30 -80 30 -80 {dash=3}
L 4 30 -80 30 80 {dash=3}
L 4 -30 80 30 80 {dash=3}
L 4 -30 -80 -30 80 {dash=3}
L 4 -45 -95 45 -95 {dash=3}
L 4 45 -95 45 95 {dash=3}
L 4 -45 95 45 95 {dash=3}
L 4 -45 -95 -45 95 {dash=3}
L 4 -50 -100 50 -100 {dash=3}
L 4 50 -100 50 100 {dash=3}
L 4 -50 100 50 100 {dash=3}
L 4 -50 -100 -50 100 {dash=3}
L 4 0 -120 0 -80 {}
L 4 0 100 0 120 {}
B 5 77.5 -62.5 82.5 -57.5 {name=DA dir=out}
B 5 77.5 57.5 82.5 62.5 {name=DB dir=out}
B 5 -82.5 -42.5 -77.5 -37.5 {name=GA dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=GB dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=S dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
A 4 10 0 2.5 0 360 {fill=true}
P 4 4 0 -22.5 -5 -20 0 -17.5 0 -22.5 {fill=true}
P 4 4 0 17.5 -5 20 0 22.5 0 17.5 {fill=true}
T {GA} -75 -54 0 0 0.15 0.15 {}
T {S} -75 -14 0 0 0.15 0.15 {}
T {GB} -75 26 0 0 0.15 0.15 {}
T {DA} 75 -74 0 1 0.15 0.15 {}
T {DB} 75 46 0 1 0.15 0.15 {}
T {VDD} 5 -120 0 0 0.15 0.15 {}
T {VSS} 5 105 0 0 0.15 0.15 {}
T {@name} -80 -140 0 0 0.2 0.2 {}
T {ring} 55 85 0 0 0.2 0.2 {}
