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
L 4 -80 -220 80 -220 {}
L 4 80 -220 80 220 {}
L 4 -80 220 80 220 {}
L 4 -80 -220 -80 220 {}
L 4 -100 -180 -80 -180 {}
L 4 3.75 -187 3.75 -173 {}
L 4 -35 -180 -3.75 -180 {}
L 4 3.75 -180 50 -180 {}
L 4 -100 -160 -80 -160 {}
L 4 3.75 -167 3.75 -153 {}
L 4 -35 -160 -3.75 -160 {}
L 4 3.75 -160 50 -160 {}
L 4 -100 -140 -80 -140 {}
L 4 3.75 -147 3.75 -133 {}
L 4 -35 -140 -3.75 -140 {}
L 4 3.75 -140 50 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 3.75 -127 3.75 -113 {}
L 4 -35 -120 -3.75 -120 {}
L 4 3.75 -120 50 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 3.75 -107 3.75 -93 {}
L 4 -35 -100 -3.75 -100 {}
L 4 3.75 -100 50 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 3.75 -87 3.75 -73 {}
L 4 -35 -80 -3.75 -80 {}
L 4 3.75 -80 50 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 3.75 -67 3.75 -53 {}
L 4 -35 -60 -3.75 -60 {}
L 4 3.75 -60 50 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 3.75 -47 3.75 -33 {}
L 4 -35 -40 -3.75 -40 {}
L 4 3.75 -40 50 -40 {}
L 4 -100 40 -80 40 {}
L 4 3.75 33 3.75 47 {}
L 4 -35 40 -3.75 40 {}
L 4 3.75 40 50 40 {}
L 4 -100 60 -80 60 {}
L 4 3.75 53 3.75 67 {}
L 4 -35 60 -3.75 60 {}
L 4 3.75 60 50 60 {}
L 4 -100 80 -80 80 {}
L 4 3.75 73 3.75 87 {}
L 4 -35 80 -3.75 80 {}
L 4 3.75 80 50 80 {}
L 4 -100 100 -80 100 {}
L 4 3.75 93 3.75 107 {}
L 4 -35 100 -3.75 100 {}
L 4 3.75 100 50 100 {}
L 4 -100 120 -80 120 {}
L 4 3.75 113 3.75 127 {}
L 4 -35 120 -3.75 120 {}
L 4 3.75 120 50 120 {}
L 4 -100 140 -80 140 {}
L 4 3.75 133 3.75 147 {}
L 4 -35 140 -3.75 140 {}
L 4 3.75 140 50 140 {}
L 4 -100 160 -80 160 {}
L 4 3.75 153 3.75 167 {}
L 4 -35 160 -3.75 160 {}
L 4 3.75 160 50 160 {}
L 4 -100 180 -80 180 {}
L 4 3.75 173 3.75 187 {}
L 4 -35 180 -3.75 180 {}
L 4 3.75 180 50 180 {}
L 4 50 -180 50 -40 {}
L 4 50 -40 100 -40 {}
L 4 50 40 50 180 {}
L 4 50 40 100 40 {}
L 4 0 220 0 240 {}
B 5 97.5 -42.5 102.5 -37.5 {name=TOPP dir=out}
B 5 97.5 37.5 102.5 42.5 {name=TOPN dir=out}
B 5 -102.5 -182.5 -97.5 -177.5 {name=BP7 dir=in}
B 5 -102.5 -162.5 -97.5 -157.5 {name=BP6 dir=in}
B 5 -102.5 -142.5 -97.5 -137.5 {name=BP5 dir=in}
B 5 -102.5 -122.5 -97.5 -117.5 {name=BP4 dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=BP3 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=BP2 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=BP1 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=BP0 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=BN7 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=BN6 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=BN5 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=BN4 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=BN3 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=BN2 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=BN1 dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=BN0 dir=in}
B 5 -2.5 237.5 2.5 242.5 {name=VSS dir=inout}
A 4 -18.75 -180 15 -28 56 {}
A 4 -18.75 -160 15 -28 56 {}
A 4 -18.75 -140 15 -28 56 {}
A 4 -18.75 -120 15 -28 56 {}
A 4 -18.75 -100 15 -28 56 {}
A 4 -18.75 -80 15 -28 56 {}
A 4 -18.75 -60 15 -28 56 {}
A 4 -18.75 -40 15 -28 56 {}
A 4 -18.75 40 15 -28 56 {}
A 4 -18.75 60 15 -28 56 {}
A 4 -18.75 80 15 -28 56 {}
A 4 -18.75 100 15 -28 56 {}
A 4 -18.75 120 15 -28 56 {}
A 4 -18.75 140 15 -28 56 {}
A 4 -18.75 160 15 -28 56 {}
A 4 -18.75 180 15 -28 56 {}
A 4 50 -40 2.5 0 360 {fill=true}
A 4 50 -60 2.5 0 360 {fill=true}
A 4 50 -80 2.5 0 360 {fill=true}
A 4 50 -100 2.5 0 360 {fill=true}
A 4 50 -120 2.5 0 360 {fill=true}
A 4 50 -140 2.5 0 360 {fill=true}
A 4 50 -160 2.5 0 360 {fill=true}
A 4 50 40 2.5 0 360 {fill=true}
A 4 50 60 2.5 0 360 {fill=true}
A 4 50 80 2.5 0 360 {fill=true}
A 4 50 100 2.5 0 360 {fill=true}
A 4 50 120 2.5 0 360 {fill=true}
A 4 50 140 2.5 0 360 {fill=true}
A 4 50 160 2.5 0 360 {fill=true}
T {BP7} -75 -180 0 0 0.15 0.15 {vcenter=true}
T {64} 10 -191 0 0 0.1 0.1 {}
T {BP6} -75 -160 0 0 0.15 0.15 {vcenter=true}
T {32} 10 -171 0 0 0.1 0.1 {}
T {BP5} -75 -140 0 0 0.15 0.15 {vcenter=true}
T {16} 10 -151 0 0 0.1 0.1 {}
T {BP4} -75 -120 0 0 0.15 0.15 {vcenter=true}
T {8} 10 -131 0 0 0.1 0.1 {}
T {BP3} -75 -100 0 0 0.15 0.15 {vcenter=true}
T {4} 10 -111 0 0 0.1 0.1 {}
T {BP2} -75 -80 0 0 0.15 0.15 {vcenter=true}
T {2} 10 -91 0 0 0.1 0.1 {}
T {BP1} -75 -60 0 0 0.15 0.15 {vcenter=true}
T {1} 10 -71 0 0 0.1 0.1 {}
T {BP0} -75 -40 0 0 0.15 0.15 {vcenter=true}
T {1} 10 -51 0 0 0.1 0.1 {}
T {BN7} -75 40 0 0 0.15 0.15 {vcenter=true}
T {64} 10 29 0 0 0.1 0.1 {}
T {BN6} -75 60 0 0 0.15 0.15 {vcenter=true}
T {32} 10 49 0 0 0.1 0.1 {}
T {BN5} -75 80 0 0 0.15 0.15 {vcenter=true}
T {16} 10 69 0 0 0.1 0.1 {}
T {BN4} -75 100 0 0 0.15 0.15 {vcenter=true}
T {8} 10 89 0 0 0.1 0.1 {}
T {BN3} -75 120 0 0 0.15 0.15 {vcenter=true}
T {4} 10 109 0 0 0.1 0.1 {}
T {BN2} -75 140 0 0 0.15 0.15 {vcenter=true}
T {2} 10 129 0 0 0.1 0.1 {}
T {BN1} -75 160 0 0 0.15 0.15 {vcenter=true}
T {1} 10 149 0 0 0.1 0.1 {}
T {BN0} -75 180 0 0 0.15 0.15 {vcenter=true}
T {1} 10 169 0 0 0.1 0.1 {}
T {TOPP} 75 -37 0 1 0.15 0.15 {}
T {TOPN} 75 26 0 1 0.15 0.15 {}
T {VSS} 0 215 0 0 0.15 0.15 {hcenter=true vcenter=true}
T {@name} -80 -240 0 0 0.2 0.2 {}
T {cdac8} 0 0 0 0 0.2 0.2 {hcenter=true vcenter=true}
