v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: PMOS-input StrongARM with a current-limited tail, SR latch and VALID.} 0 -280 0 0 0.5 0.5 {}
T {Written by schematics/make_comparator.py; edit the script, not this file.} 0 -240 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=VINP}
C {ipin.sym} -200 40 0 0 {name=p2 lab=VINN}
C {ipin.sym} -200 80 0 0 {name=p3 lab=CLK}
C {ipin.sym} -200 120 0 0 {name=p4 lab=EN}
C {opin.sym} -200 160 0 0 {name=p5 lab=OUTP}
C {opin.sym} -200 200 0 0 {name=p6 lab=OUTN}
C {opin.sym} -200 240 0 0 {name=p7 lab=VALID}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -200 320 0 0 {name=p9 lab=VSS}
T {bias} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 0 0 0 {name=MREF l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 30 0 1 {name=l_MREF_0 lab=BIAS}
C {lab_pin.sym} 20 0 0 0 {name=l_MREF_1 lab=BIAS}
C {lab_pin.sym} 60 -30 0 1 {name=l_MREF_2 lab=VDD}
N 60 0 90 0 {lab=VDD}
C {lab_pin.sym} 90 0 0 1 {name=l_MREF_3 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 100 0 0 {name=MRES l=15u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 70 0 1 {name=l_MRES_0 lab=BIAS}
C {lab_pin.sym} 20 100 0 0 {name=l_MRES_1 lab=EN}
C {lab_pin.sym} 60 130 0 1 {name=l_MRES_2 lab=VSS}
N 60 100 90 100 {lab=VSS}
C {lab_pin.sym} 90 100 0 1 {name=l_MRES_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 200 0 0 {name=MOFF l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 230 0 1 {name=l_MOFF_0 lab=BIAS}
C {lab_pin.sym} 20 200 0 0 {name=l_MOFF_1 lab=EN}
C {lab_pin.sym} 60 170 0 1 {name=l_MOFF_2 lab=VDD}
N 60 200 90 200 {lab=VDD}
C {lab_pin.sym} 90 200 0 1 {name=l_MOFF_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 300 0 0 {name=MDEC0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 330 0 1 {name=l_MDEC0_0 lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l_MDEC0_1 lab=BIAS}
C {lab_pin.sym} 60 270 0 1 {name=l_MDEC0_2 lab=VDD}
N 60 300 90 300 {lab=VDD}
C {lab_pin.sym} 90 300 0 1 {name=l_MDEC0_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 400 0 0 {name=MDEC1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 430 0 1 {name=l_MDEC1_0 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l_MDEC1_1 lab=BIAS}
C {lab_pin.sym} 60 370 0 1 {name=l_MDEC1_2 lab=VDD}
N 60 400 90 400 {lab=VDD}
C {lab_pin.sym} 90 400 0 1 {name=l_MDEC1_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 500 0 0 {name=MDEC2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 530 0 1 {name=l_MDEC2_0 lab=VDD}
C {lab_pin.sym} 20 500 0 0 {name=l_MDEC2_1 lab=BIAS}
C {lab_pin.sym} 60 470 0 1 {name=l_MDEC2_2 lab=VDD}
N 60 500 90 500 {lab=VDD}
C {lab_pin.sym} 90 500 0 1 {name=l_MDEC2_3 lab=VDD}
T {clock and tail} 260 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=ICKP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l_ICKP_0 lab=CLKB}
C {lab_pin.sym} 280 0 0 0 {name=l_ICKP_1 lab=CLK}
C {lab_pin.sym} 320 -30 0 1 {name=l_ICKP_2 lab=VDD}
N 320 0 350 0 {lab=VDD}
C {lab_pin.sym} 350 0 0 1 {name=l_ICKP_3 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=ICKN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l_ICKN_0 lab=CLKB}
C {lab_pin.sym} 280 100 0 0 {name=l_ICKN_1 lab=CLK}
C {lab_pin.sym} 320 130 0 1 {name=l_ICKN_2 lab=VSS}
N 320 100 350 100 {lab=VSS}
C {lab_pin.sym} 350 100 0 1 {name=l_ICKN_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MSW l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l_MSW_0 lab=T1}
C {lab_pin.sym} 280 200 0 0 {name=l_MSW_1 lab=CLKB}
C {lab_pin.sym} 320 170 0 1 {name=l_MSW_2 lab=VDD}
N 320 200 350 200 {lab=VDD}
C {lab_pin.sym} 350 200 0 1 {name=l_MSW_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=MTAIL0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l_MTAIL0_0 lab=TAIL}
C {lab_pin.sym} 280 300 0 0 {name=l_MTAIL0_1 lab=BIAS}
C {lab_pin.sym} 320 270 0 1 {name=l_MTAIL0_2 lab=T1}
N 320 300 350 300 {lab=VDD}
C {lab_pin.sym} 350 300 0 1 {name=l_MTAIL0_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MTAIL1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l_MTAIL1_0 lab=TAIL}
C {lab_pin.sym} 280 400 0 0 {name=l_MTAIL1_1 lab=BIAS}
C {lab_pin.sym} 320 370 0 1 {name=l_MTAIL1_2 lab=T1}
N 320 400 350 400 {lab=VDD}
C {lab_pin.sym} 350 400 0 1 {name=l_MTAIL1_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=MTAIL2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 530 0 1 {name=l_MTAIL2_0 lab=TAIL}
C {lab_pin.sym} 280 500 0 0 {name=l_MTAIL2_1 lab=BIAS}
C {lab_pin.sym} 320 470 0 1 {name=l_MTAIL2_2 lab=T1}
N 320 500 350 500 {lab=VDD}
C {lab_pin.sym} 350 500 0 1 {name=l_MTAIL2_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=MTAIL3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l_MTAIL3_0 lab=TAIL}
C {lab_pin.sym} 280 600 0 0 {name=l_MTAIL3_1 lab=BIAS}
C {lab_pin.sym} 320 570 0 1 {name=l_MTAIL3_2 lab=T1}
N 320 600 350 600 {lab=VDD}
C {lab_pin.sym} 350 600 0 1 {name=l_MTAIL3_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 700 0 0 {name=MTAIL4 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 730 0 1 {name=l_MTAIL4_0 lab=TAIL}
C {lab_pin.sym} 280 700 0 0 {name=l_MTAIL4_1 lab=BIAS}
C {lab_pin.sym} 320 670 0 1 {name=l_MTAIL4_2 lab=T1}
N 320 700 350 700 {lab=VDD}
C {lab_pin.sym} 350 700 0 1 {name=l_MTAIL4_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 800 0 0 {name=MTAIL5 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 830 0 1 {name=l_MTAIL5_0 lab=TAIL}
C {lab_pin.sym} 280 800 0 0 {name=l_MTAIL5_1 lab=BIAS}
C {lab_pin.sym} 320 770 0 1 {name=l_MTAIL5_2 lab=T1}
N 320 800 350 800 {lab=VDD}
C {lab_pin.sym} 350 800 0 1 {name=l_MTAIL5_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 900 0 0 {name=MTAIL6 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l_MTAIL6_0 lab=TAIL}
C {lab_pin.sym} 280 900 0 0 {name=l_MTAIL6_1 lab=BIAS}
C {lab_pin.sym} 320 870 0 1 {name=l_MTAIL6_2 lab=T1}
N 320 900 350 900 {lab=VDD}
C {lab_pin.sym} 350 900 0 1 {name=l_MTAIL6_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=MTAIL7 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1030 0 1 {name=l_MTAIL7_0 lab=TAIL}
C {lab_pin.sym} 280 1000 0 0 {name=l_MTAIL7_1 lab=BIAS}
C {lab_pin.sym} 320 970 0 1 {name=l_MTAIL7_2 lab=T1}
N 320 1000 350 1000 {lab=VDD}
C {lab_pin.sym} 350 1000 0 1 {name=l_MTAIL7_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1100 0 0 {name=MTAIL8 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1130 0 1 {name=l_MTAIL8_0 lab=TAIL}
C {lab_pin.sym} 280 1100 0 0 {name=l_MTAIL8_1 lab=BIAS}
C {lab_pin.sym} 320 1070 0 1 {name=l_MTAIL8_2 lab=T1}
N 320 1100 350 1100 {lab=VDD}
C {lab_pin.sym} 350 1100 0 1 {name=l_MTAIL8_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1200 0 0 {name=MTAIL9 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1230 0 1 {name=l_MTAIL9_0 lab=TAIL}
C {lab_pin.sym} 280 1200 0 0 {name=l_MTAIL9_1 lab=BIAS}
C {lab_pin.sym} 320 1170 0 1 {name=l_MTAIL9_2 lab=T1}
N 320 1200 350 1200 {lab=VDD}
C {lab_pin.sym} 350 1200 0 1 {name=l_MTAIL9_3 lab=VDD}
T {input pair} 520 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 0 0 0 {name=MINP0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 30 0 1 {name=l_MINP0_0 lab=DP}
C {lab_pin.sym} 540 0 0 0 {name=l_MINP0_1 lab=VINP}
C {lab_pin.sym} 580 -30 0 1 {name=l_MINP0_2 lab=TAIL}
N 580 0 610 0 {lab=VDD}
C {lab_pin.sym} 610 0 0 1 {name=l_MINP0_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 100 0 0 {name=MINP1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 130 0 1 {name=l_MINP1_0 lab=DP}
C {lab_pin.sym} 540 100 0 0 {name=l_MINP1_1 lab=VINP}
C {lab_pin.sym} 580 70 0 1 {name=l_MINP1_2 lab=TAIL}
N 580 100 610 100 {lab=VDD}
C {lab_pin.sym} 610 100 0 1 {name=l_MINP1_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 200 0 0 {name=MINP2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 230 0 1 {name=l_MINP2_0 lab=DP}
C {lab_pin.sym} 540 200 0 0 {name=l_MINP2_1 lab=VINP}
C {lab_pin.sym} 580 170 0 1 {name=l_MINP2_2 lab=TAIL}
N 580 200 610 200 {lab=VDD}
C {lab_pin.sym} 610 200 0 1 {name=l_MINP2_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 300 0 0 {name=MINP3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 330 0 1 {name=l_MINP3_0 lab=DP}
C {lab_pin.sym} 540 300 0 0 {name=l_MINP3_1 lab=VINP}
C {lab_pin.sym} 580 270 0 1 {name=l_MINP3_2 lab=TAIL}
N 580 300 610 300 {lab=VDD}
C {lab_pin.sym} 610 300 0 1 {name=l_MINP3_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 400 0 0 {name=MINN0 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 430 0 1 {name=l_MINN0_0 lab=DN}
C {lab_pin.sym} 540 400 0 0 {name=l_MINN0_1 lab=VINN}
C {lab_pin.sym} 580 370 0 1 {name=l_MINN0_2 lab=TAIL}
N 580 400 610 400 {lab=VDD}
C {lab_pin.sym} 610 400 0 1 {name=l_MINN0_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 500 0 0 {name=MINN1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 530 0 1 {name=l_MINN1_0 lab=DN}
C {lab_pin.sym} 540 500 0 0 {name=l_MINN1_1 lab=VINN}
C {lab_pin.sym} 580 470 0 1 {name=l_MINN1_2 lab=TAIL}
N 580 500 610 500 {lab=VDD}
C {lab_pin.sym} 610 500 0 1 {name=l_MINN1_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 600 0 0 {name=MINN2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 630 0 1 {name=l_MINN2_0 lab=DN}
C {lab_pin.sym} 540 600 0 0 {name=l_MINN2_1 lab=VINN}
C {lab_pin.sym} 580 570 0 1 {name=l_MINN2_2 lab=TAIL}
N 580 600 610 600 {lab=VDD}
C {lab_pin.sym} 610 600 0 1 {name=l_MINN2_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 700 0 0 {name=MINN3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 730 0 1 {name=l_MINN3_0 lab=DN}
C {lab_pin.sym} 540 700 0 0 {name=l_MINN3_1 lab=VINN}
C {lab_pin.sym} 580 670 0 1 {name=l_MINN3_2 lab=TAIL}
N 580 700 610 700 {lab=VDD}
C {lab_pin.sym} 610 700 0 1 {name=l_MINN3_3 lab=VDD}
T {latch and resets} 780 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 0 0 0 {name=MLPP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 30 0 1 {name=l_MLPP_0 lab=OP}
C {lab_pin.sym} 800 0 0 0 {name=l_MLPP_1 lab=ON}
C {lab_pin.sym} 840 -30 0 1 {name=l_MLPP_2 lab=DP}
N 840 0 870 0 {lab=VDD}
C {lab_pin.sym} 870 0 0 1 {name=l_MLPP_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 100 0 0 {name=MLPN l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 130 0 1 {name=l_MLPN_0 lab=ON}
C {lab_pin.sym} 800 100 0 0 {name=l_MLPN_1 lab=OP}
C {lab_pin.sym} 840 70 0 1 {name=l_MLPN_2 lab=DN}
N 840 100 870 100 {lab=VDD}
C {lab_pin.sym} 870 100 0 1 {name=l_MLPN_3 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 200 0 0 {name=MLNP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l_MLNP_0 lab=OP}
C {lab_pin.sym} 800 200 0 0 {name=l_MLNP_1 lab=ON}
C {lab_pin.sym} 840 230 0 1 {name=l_MLNP_2 lab=VSS}
N 840 200 870 200 {lab=VSS}
C {lab_pin.sym} 870 200 0 1 {name=l_MLNP_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 300 0 0 {name=MLNN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 270 0 1 {name=l_MLNN_0 lab=ON}
C {lab_pin.sym} 800 300 0 0 {name=l_MLNN_1 lab=OP}
C {lab_pin.sym} 840 330 0 1 {name=l_MLNN_2 lab=VSS}
N 840 300 870 300 {lab=VSS}
C {lab_pin.sym} 870 300 0 1 {name=l_MLNN_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 400 0 0 {name=MRDP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 370 0 1 {name=l_MRDP_0 lab=DP}
C {lab_pin.sym} 800 400 0 0 {name=l_MRDP_1 lab=CLKB}
C {lab_pin.sym} 840 430 0 1 {name=l_MRDP_2 lab=VSS}
N 840 400 870 400 {lab=VSS}
C {lab_pin.sym} 870 400 0 1 {name=l_MRDP_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 500 0 0 {name=MRDN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 470 0 1 {name=l_MRDN_0 lab=DN}
C {lab_pin.sym} 800 500 0 0 {name=l_MRDN_1 lab=CLKB}
C {lab_pin.sym} 840 530 0 1 {name=l_MRDN_2 lab=VSS}
N 840 500 870 500 {lab=VSS}
C {lab_pin.sym} 870 500 0 1 {name=l_MRDN_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 600 0 0 {name=MROP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 570 0 1 {name=l_MROP_0 lab=OP}
C {lab_pin.sym} 800 600 0 0 {name=l_MROP_1 lab=CLKB}
C {lab_pin.sym} 840 630 0 1 {name=l_MROP_2 lab=VSS}
N 840 600 870 600 {lab=VSS}
C {lab_pin.sym} 870 600 0 1 {name=l_MROP_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 700 0 0 {name=MRON l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 670 0 1 {name=l_MRON_0 lab=ON}
C {lab_pin.sym} 800 700 0 0 {name=l_MRON_1 lab=CLKB}
C {lab_pin.sym} 840 730 0 1 {name=l_MRON_2 lab=VSS}
N 840 700 870 700 {lab=VSS}
C {lab_pin.sym} 870 700 0 1 {name=l_MRON_3 lab=VSS}
T {SR latch} 1040 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=IOPP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l_IOPP_0 lab=OPB}
C {lab_pin.sym} 1060 0 0 0 {name=l_IOPP_1 lab=OP}
C {lab_pin.sym} 1100 -30 0 1 {name=l_IOPP_2 lab=VDD}
N 1100 0 1130 0 {lab=VDD}
C {lab_pin.sym} 1130 0 0 1 {name=l_IOPP_3 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 100 0 0 {name=IOPN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 70 0 1 {name=l_IOPN_0 lab=OPB}
C {lab_pin.sym} 1060 100 0 0 {name=l_IOPN_1 lab=OP}
C {lab_pin.sym} 1100 130 0 1 {name=l_IOPN_2 lab=VSS}
N 1100 100 1130 100 {lab=VSS}
C {lab_pin.sym} 1130 100 0 1 {name=l_IOPN_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 200 0 0 {name=IONP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l_IONP_0 lab=ONB}
C {lab_pin.sym} 1060 200 0 0 {name=l_IONP_1 lab=ON}
C {lab_pin.sym} 1100 170 0 1 {name=l_IONP_2 lab=VDD}
N 1100 200 1130 200 {lab=VDD}
C {lab_pin.sym} 1130 200 0 1 {name=l_IONP_3 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 300 0 0 {name=IONN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 270 0 1 {name=l_IONN_0 lab=ONB}
C {lab_pin.sym} 1060 300 0 0 {name=l_IONN_1 lab=ON}
C {lab_pin.sym} 1100 330 0 1 {name=l_IONN_2 lab=VSS}
N 1100 300 1130 300 {lab=VSS}
C {lab_pin.sym} 1130 300 0 1 {name=l_IONN_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 400 0 0 {name=NQPA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 430 0 1 {name=l_NQPA_0 lab=OUTP}
C {lab_pin.sym} 1060 400 0 0 {name=l_NQPA_1 lab=ONB}
C {lab_pin.sym} 1100 370 0 1 {name=l_NQPA_2 lab=VDD}
N 1100 400 1130 400 {lab=VDD}
C {lab_pin.sym} 1130 400 0 1 {name=l_NQPA_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 500 0 0 {name=NQPB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 530 0 1 {name=l_NQPB_0 lab=OUTP}
C {lab_pin.sym} 1060 500 0 0 {name=l_NQPB_1 lab=OUTN}
C {lab_pin.sym} 1100 470 0 1 {name=l_NQPB_2 lab=VDD}
N 1100 500 1130 500 {lab=VDD}
C {lab_pin.sym} 1130 500 0 1 {name=l_NQPB_3 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 600 0 0 {name=NQNA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 570 0 1 {name=l_NQNA_0 lab=OUTP}
C {lab_pin.sym} 1060 600 0 0 {name=l_NQNA_1 lab=ONB}
C {lab_pin.sym} 1100 630 0 1 {name=l_NQNA_2 lab=NQX}
N 1100 600 1130 600 {lab=VSS}
C {lab_pin.sym} 1130 600 0 1 {name=l_NQNA_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 700 0 0 {name=NQNB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 670 0 1 {name=l_NQNB_0 lab=NQX}
C {lab_pin.sym} 1060 700 0 0 {name=l_NQNB_1 lab=OUTN}
C {lab_pin.sym} 1100 730 0 1 {name=l_NQNB_2 lab=VSS}
N 1100 700 1130 700 {lab=VSS}
C {lab_pin.sym} 1130 700 0 1 {name=l_NQNB_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 800 0 0 {name=NQBPA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 830 0 1 {name=l_NQBPA_0 lab=OUTN}
C {lab_pin.sym} 1060 800 0 0 {name=l_NQBPA_1 lab=OPB}
C {lab_pin.sym} 1100 770 0 1 {name=l_NQBPA_2 lab=VDD}
N 1100 800 1130 800 {lab=VDD}
C {lab_pin.sym} 1130 800 0 1 {name=l_NQBPA_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 900 0 0 {name=NQBPB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 930 0 1 {name=l_NQBPB_0 lab=OUTN}
C {lab_pin.sym} 1060 900 0 0 {name=l_NQBPB_1 lab=OUTP}
C {lab_pin.sym} 1100 870 0 1 {name=l_NQBPB_2 lab=VDD}
N 1100 900 1130 900 {lab=VDD}
C {lab_pin.sym} 1130 900 0 1 {name=l_NQBPB_3 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1000 0 0 {name=NQBNA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 970 0 1 {name=l_NQBNA_0 lab=OUTN}
C {lab_pin.sym} 1060 1000 0 0 {name=l_NQBNA_1 lab=OPB}
C {lab_pin.sym} 1100 1030 0 1 {name=l_NQBNA_2 lab=NQBX}
N 1100 1000 1130 1000 {lab=VSS}
C {lab_pin.sym} 1130 1000 0 1 {name=l_NQBNA_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1100 0 0 {name=NQBNB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 1 {name=l_NQBNB_0 lab=NQBX}
C {lab_pin.sym} 1060 1100 0 0 {name=l_NQBNB_1 lab=OUTP}
C {lab_pin.sym} 1100 1130 0 1 {name=l_NQBNB_2 lab=VSS}
N 1100 1100 1130 1100 {lab=VSS}
C {lab_pin.sym} 1130 1100 0 1 {name=l_NQBNB_3 lab=VSS}
T {VALID} 1300 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 0 0 0 {name=OAP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 30 0 1 {name=l_OAP1_0 lab=VA1}
C {lab_pin.sym} 1320 0 0 0 {name=l_OAP1_1 lab=ONB}
C {lab_pin.sym} 1360 -30 0 1 {name=l_OAP1_2 lab=VDD}
N 1360 0 1390 0 {lab=VDD}
C {lab_pin.sym} 1390 0 0 1 {name=l_OAP1_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 100 0 0 {name=OAP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 130 0 1 {name=l_OAP2_0 lab=VX}
C {lab_pin.sym} 1320 100 0 0 {name=l_OAP2_1 lab=OUTN}
C {lab_pin.sym} 1360 70 0 1 {name=l_OAP2_2 lab=VA1}
N 1360 100 1390 100 {lab=VDD}
C {lab_pin.sym} 1390 100 0 1 {name=l_OAP2_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 200 0 0 {name=OAP3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 230 0 1 {name=l_OAP3_0 lab=VA2}
C {lab_pin.sym} 1320 200 0 0 {name=l_OAP3_1 lab=OPB}
C {lab_pin.sym} 1360 170 0 1 {name=l_OAP3_2 lab=VDD}
N 1360 200 1390 200 {lab=VDD}
C {lab_pin.sym} 1390 200 0 1 {name=l_OAP3_3 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 300 0 0 {name=OAP4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 330 0 1 {name=l_OAP4_0 lab=VX}
C {lab_pin.sym} 1320 300 0 0 {name=l_OAP4_1 lab=OUTP}
C {lab_pin.sym} 1360 270 0 1 {name=l_OAP4_2 lab=VA2}
N 1360 300 1390 300 {lab=VDD}
C {lab_pin.sym} 1390 300 0 1 {name=l_OAP4_3 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 400 0 0 {name=OAN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 370 0 1 {name=l_OAN1_0 lab=VX}
C {lab_pin.sym} 1320 400 0 0 {name=l_OAN1_1 lab=ONB}
C {lab_pin.sym} 1360 430 0 1 {name=l_OAN1_2 lab=VN1}
N 1360 400 1390 400 {lab=VSS}
C {lab_pin.sym} 1390 400 0 1 {name=l_OAN1_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 500 0 0 {name=OAN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 470 0 1 {name=l_OAN2_0 lab=VX}
C {lab_pin.sym} 1320 500 0 0 {name=l_OAN2_1 lab=OUTN}
C {lab_pin.sym} 1360 530 0 1 {name=l_OAN2_2 lab=VN1}
N 1360 500 1390 500 {lab=VSS}
C {lab_pin.sym} 1390 500 0 1 {name=l_OAN2_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 600 0 0 {name=OAN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 570 0 1 {name=l_OAN3_0 lab=VN1}
C {lab_pin.sym} 1320 600 0 0 {name=l_OAN3_1 lab=OPB}
C {lab_pin.sym} 1360 630 0 1 {name=l_OAN3_2 lab=VSS}
N 1360 600 1390 600 {lab=VSS}
C {lab_pin.sym} 1390 600 0 1 {name=l_OAN3_3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 700 0 0 {name=OAN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 670 0 1 {name=l_OAN4_0 lab=VN1}
C {lab_pin.sym} 1320 700 0 0 {name=l_OAN4_1 lab=OUTP}
C {lab_pin.sym} 1360 730 0 1 {name=l_OAN4_2 lab=VSS}
N 1360 700 1390 700 {lab=VSS}
C {lab_pin.sym} 1390 700 0 1 {name=l_OAN4_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 800 0 0 {name=IV1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 830 0 1 {name=l_IV1P_0 lab=VXB}
C {lab_pin.sym} 1320 800 0 0 {name=l_IV1P_1 lab=VX}
C {lab_pin.sym} 1360 770 0 1 {name=l_IV1P_2 lab=VDD}
N 1360 800 1390 800 {lab=VDD}
C {lab_pin.sym} 1390 800 0 1 {name=l_IV1P_3 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 900 0 0 {name=IV1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 870 0 1 {name=l_IV1N_0 lab=VXB}
C {lab_pin.sym} 1320 900 0 0 {name=l_IV1N_1 lab=VX}
C {lab_pin.sym} 1360 930 0 1 {name=l_IV1N_2 lab=VSS}
N 1360 900 1390 900 {lab=VSS}
C {lab_pin.sym} 1390 900 0 1 {name=l_IV1N_3 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 1000 0 0 {name=IV2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1030 0 1 {name=l_IV2P_0 lab=VALID}
C {lab_pin.sym} 1320 1000 0 0 {name=l_IV2P_1 lab=VXB}
C {lab_pin.sym} 1360 970 0 1 {name=l_IV2P_2 lab=VDD}
N 1360 1000 1390 1000 {lab=VDD}
C {lab_pin.sym} 1390 1000 0 1 {name=l_IV2P_3 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 1100 0 0 {name=IV2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1070 0 1 {name=l_IV2N_0 lab=VALID}
C {lab_pin.sym} 1320 1100 0 0 {name=l_IV2N_1 lab=VXB}
C {lab_pin.sym} 1360 1130 0 1 {name=l_IV2N_2 lab=VSS}
N 1360 1100 1390 1100 {lab=VSS}
C {lab_pin.sym} 1390 1100 0 1 {name=l_IV2N_3 lab=VSS}
