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
L 4 -60 -80 -60 80 {}
L 4 -60 -80 60 -20 {}
L 4 -60 80 60 20 {}
L 4 60 -20 60 20 {}
L 4 -100 -60 -60 -60 {}
L 4 -100 -20 -60 -20 {}
L 4 -100 20 -60 20 {}
L 4 -100 60 -60 60 {}
L 4 60 -10 100 -10 {}
L 4 60 10 100 10 {}
L 4 20 -40 100 -40 {}
L 4 0 -50 0 -100 {}
L 4 0 50 0 100 {}
L 4 -52 -64 -44 -64 {}
L 4 -48 -68 -48 -60 {}
L 4 -52 -24 -44 -24 {}
P 4 4 -60 12 -52 20 -60 28 -60 12 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VINP dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VINN dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=CLK dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=EN dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=OUTP dir=out}
B 5 97.5 7.5 102.5 12.5 {name=OUTN dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=VALID dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VINP} -95 -74 0 0 0.15 0.15 {}
T {VINN} -95 -34 0 0 0.15 0.15 {}
T {CLK} -95 6 0 0 0.15 0.15 {}
T {EN} -95 46 0 0 0.15 0.15 {}
T {VALID} 95 -54 0 1 0.15 0.15 {}
T {OUTP} 95 -24 0 1 0.15 0.15 {}
T {OUTN} 95 14 0 1 0.15 0.15 {}
T {VDD} 5 -100 0 0 0.15 0.15 {}
T {VSS} 5 85 0 0 0.15 0.15 {}
T {@name} -60 -120 0 0 0.2 0.2 {}
T {comparator} -40 90 0 0 0.2 0.2 {}
