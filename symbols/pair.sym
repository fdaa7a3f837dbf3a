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
L 4 -60 0 10 0 {}
L 4 -60 -40 -10 -40 {}
L 4 -60 40 -10 40 {}
L 4 10 -60 60 -60 {}
L 4 10 60 60 60 {}
L 4 -30 -80 30 -80 {dash=3}
L 4 30 -80 30 80 {dash=3}
L 4 -30 80 30 80 {dash=3}
L 4 -30 -80 -30 80 {dash=3}
L 4 0 -100 0 -80 {}
B 5 57.5 -62.5 62.5 -57.5 {name=DA dir=out}
B 5 57.5 57.5 62.5 62.5 {name=DB dir=out}
B 5 -62.5 -42.5 -57.5 -37.5 {name=GA dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=GB dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=S dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
A 4 10 0 2.5 0 360 {fill=true}
P 4 4 0 -22.5 -5 -20 0 -17.5 0 -22.5 {fill=true}
P 4 4 0 17.5 -5 20 0 22.5 0 17.5 {fill=true}
T {GA} -55 -54 0 0 0.15 0.15 {}
T {S} -55 -14 0 0 0.15 0.15 {}
T {GB} -55 26 0 0 0.15 0.15 {}
T {DA} 55 -74 0 1 0.15 0.15 {}
T {DB} 55 46 0 1 0.15 0.15 {}
T {VDD} 5 -100 0 0 0.15 0.15 {}
T {@name} -60 -120 0 0 0.2 0.2 {}
T {pair} -25 85 0 0 0.2 0.2 {}
