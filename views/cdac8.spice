* cdac8: schematic netlist written by lacis from its placement record
.subckt cdac8 TOPP TOPN BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VSS
XC0_0 VSS VSS cap_cmim w=2.6u l=2.6u
XC0_1 VSS VSS cap_cmim w=2.6u l=2.6u
XC0_2 VSS VSS cap_cmim w=2.6u l=2.6u
XC0_3 VSS VSS cap_cmim w=2.6u l=2.6u
XC0_4 VSS VSS cap_cmim w=2.6u l=2.6u
XC0_5 VSS VSS cap_cmim w=2.6u l=2.6u
XC0_6 VSS VSS cap_cmim w=2.6u l=2.6u
XC0_7 VSS VSS cap_cmim w=2.6u l=2.6u
XC0_8 VSS VSS cap_cmim w=2.6u l=2.6u
XC0_9 VSS VSS cap_cmim w=2.6u l=2.6u
XC0_10 VSS VSS cap_cmim w=2.6u l=2.6u
XC0_11 VSS VSS cap_cmim w=2.6u l=2.6u
XC0_12 VSS VSS cap_cmim w=2.6u l=2.6u
XC0_13 VSS VSS cap_cmim w=2.6u l=2.6u
XC0_14 VSS VSS cap_cmim w=2.6u l=2.6u
XC0_15 VSS VSS cap_cmim w=2.6u l=2.6u
XC0_16 VSS VSS cap_cmim w=2.6u l=2.6u
XC0_17 VSS VSS cap_cmim w=2.6u l=2.6u
XC1_0 VSS VSS cap_cmim w=2.6u l=2.6u
XC1_1 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC1_2 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC1_3 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC1_4 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC1_5 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC1_6 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC1_7 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC1_8 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC1_9 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC1_10 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC1_11 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC1_12 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC1_13 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC1_14 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC1_15 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC1_16 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC1_17 VSS VSS cap_cmim w=2.6u l=2.6u
XC2_0 VSS VSS cap_cmim w=2.6u l=2.6u
XC2_1 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC2_2 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC2_3 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC2_4 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC2_5 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC2_6 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC2_7 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC2_8 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC2_9 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC2_10 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC2_11 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC2_12 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC2_13 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC2_14 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC2_15 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC2_16 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC2_17 VSS VSS cap_cmim w=2.6u l=2.6u
XC3_0 VSS VSS cap_cmim w=2.6u l=2.6u
XC3_1 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC3_2 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC3_3 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC3_4 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC3_5 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC3_6 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC3_7 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC3_8 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC3_9 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC3_10 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC3_11 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC3_12 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC3_13 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC3_14 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC3_15 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC3_16 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC3_17 VSS VSS cap_cmim w=2.6u l=2.6u
XC4_0 VSS VSS cap_cmim w=2.6u l=2.6u
XC4_1 TOPP BP5 cap_cmim w=2.6u l=2.6u
XC4_2 TOPP BP5 cap_cmim w=2.6u l=2.6u
XC4_3 TOPP BP5 cap_cmim w=2.6u l=2.6u
XC4_4 TOPP BP5 cap_cmim w=2.6u l=2.6u
XC4_5 TOPP BP5 cap_cmim w=2.6u l=2.6u
XC4_6 TOPP BP5 cap_cmim w=2.6u l=2.6u
XC4_7 TOPP BP5 cap_cmim w=2.6u l=2.6u
XC4_8 TOPP BP5 cap_cmim w=2.6u l=2.6u
XC4_9 TOPN BN5 cap_cmim w=2.6u l=2.6u
XC4_10 TOPN BN5 cap_cmim w=2.6u l=2.6u
XC4_11 TOPN BN5 cap_cmim w=2.6u l=2.6u
XC4_12 TOPN BN5 cap_cmim w=2.6u l=2.6u
XC4_13 TOPN BN5 cap_cmim w=2.6u l=2.6u
XC4_14 TOPN BN5 cap_cmim w=2.6u l=2.6u
XC4_15 TOPN BN5 cap_cmim w=2.6u l=2.6u
XC4_16 TOPN BN5 cap_cmim w=2.6u l=2.6u
XC4_17 VSS VSS cap_cmim w=2.6u l=2.6u
XC5_0 VSS VSS cap_cmim w=2.6u l=2.6u
XC5_1 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC5_2 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC5_3 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC5_4 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC5_5 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC5_6 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC5_7 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC5_8 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC5_9 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC5_10 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC5_11 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC5_12 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC5_13 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC5_14 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC5_15 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC5_16 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC5_17 VSS VSS cap_cmim w=2.6u l=2.6u
XC6_0 VSS VSS cap_cmim w=2.6u l=2.6u
XC6_1 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC6_2 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC6_3 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC6_4 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC6_5 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC6_6 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC6_7 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC6_8 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC6_9 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC6_10 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC6_11 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC6_12 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC6_13 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC6_14 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC6_15 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC6_16 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC6_17 VSS VSS cap_cmim w=2.6u l=2.6u
XC7_0 VSS VSS cap_cmim w=2.6u l=2.6u
XC7_1 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC7_2 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC7_3 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC7_4 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC7_5 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC7_6 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC7_7 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC7_8 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC7_9 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC7_10 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC7_11 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC7_12 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC7_13 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC7_14 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC7_15 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC7_16 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC7_17 VSS VSS cap_cmim w=2.6u l=2.6u
XC8_0 VSS VSS cap_cmim w=2.6u l=2.6u
XC8_1 TOPP BP4 cap_cmim w=2.6u l=2.6u
XC8_2 TOPP BP3 cap_cmim w=2.6u l=2.6u
XC8_3 TOPP BP4 cap_cmim w=2.6u l=2.6u
XC8_4 TOPP BP2 cap_cmim w=2.6u l=2.6u
XC8_5 TOPP BP4 cap_cmim w=2.6u l=2.6u
XC8_6 TOPP BP3 cap_cmim w=2.6u l=2.6u
XC8_7 TOPP BP4 cap_cmim w=2.6u l=2.6u
XC8_8 TOPN BN1 cap_cmim w=2.6u l=2.6u
XC8_9 TOPP BP0 cap_cmim w=2.6u l=2.6u
XC8_10 TOPN BN4 cap_cmim w=2.6u l=2.6u
XC8_11 TOPN BN3 cap_cmim w=2.6u l=2.6u
XC8_12 TOPN BN4 cap_cmim w=2.6u l=2.6u
XC8_13 TOPN BN2 cap_cmim w=2.6u l=2.6u
XC8_14 TOPN BN4 cap_cmim w=2.6u l=2.6u
XC8_15 TOPN BN3 cap_cmim w=2.6u l=2.6u
XC8_16 TOPN BN4 cap_cmim w=2.6u l=2.6u
XC8_17 VSS VSS cap_cmim w=2.6u l=2.6u
XC9_0 VSS VSS cap_cmim w=2.6u l=2.6u
XC9_1 TOPN BN4 cap_cmim w=2.6u l=2.6u
XC9_2 TOPN BN3 cap_cmim w=2.6u l=2.6u
XC9_3 TOPN BN4 cap_cmim w=2.6u l=2.6u
XC9_4 TOPN BN2 cap_cmim w=2.6u l=2.6u
XC9_5 TOPN BN4 cap_cmim w=2.6u l=2.6u
XC9_6 TOPN BN3 cap_cmim w=2.6u l=2.6u
XC9_7 TOPN BN4 cap_cmim w=2.6u l=2.6u
XC9_8 TOPN BN0 cap_cmim w=2.6u l=2.6u
XC9_9 TOPP BP1 cap_cmim w=2.6u l=2.6u
XC9_10 TOPP BP4 cap_cmim w=2.6u l=2.6u
XC9_11 TOPP BP3 cap_cmim w=2.6u l=2.6u
XC9_12 TOPP BP4 cap_cmim w=2.6u l=2.6u
XC9_13 TOPP BP2 cap_cmim w=2.6u l=2.6u
XC9_14 TOPP BP4 cap_cmim w=2.6u l=2.6u
XC9_15 TOPP BP3 cap_cmim w=2.6u l=2.6u
XC9_16 TOPP BP4 cap_cmim w=2.6u l=2.6u
XC9_17 VSS VSS cap_cmim w=2.6u l=2.6u
XC10_0 VSS VSS cap_cmim w=2.6u l=2.6u
XC10_1 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC10_2 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC10_3 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC10_4 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC10_5 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC10_6 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC10_7 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC10_8 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC10_9 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC10_10 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC10_11 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC10_12 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC10_13 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC10_14 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC10_15 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC10_16 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC10_17 VSS VSS cap_cmim w=2.6u l=2.6u
XC11_0 VSS VSS cap_cmim w=2.6u l=2.6u
XC11_1 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC11_2 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC11_3 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC11_4 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC11_5 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC11_6 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC11_7 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC11_8 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC11_9 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC11_10 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC11_11 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC11_12 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC11_13 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC11_14 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC11_15 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC11_16 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC11_17 VSS VSS cap_cmim w=2.6u l=2.6u
XC12_0 VSS VSS cap_cmim w=2.6u l=2.6u
XC12_1 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC12_2 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC12_3 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC12_4 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC12_5 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC12_6 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC12_7 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC12_8 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC12_9 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC12_10 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC12_11 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC12_12 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC12_13 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC12_14 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC12_15 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC12_16 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC12_17 VSS VSS cap_cmim w=2.6u l=2.6u
XC13_0 VSS VSS cap_cmim w=2.6u l=2.6u
XC13_1 TOPN BN5 cap_cmim w=2.6u l=2.6u
XC13_2 TOPN BN5 cap_cmim w=2.6u l=2.6u
XC13_3 TOPN BN5 cap_cmim w=2.6u l=2.6u
XC13_4 TOPN BN5 cap_cmim w=2.6u l=2.6u
XC13_5 TOPN BN5 cap_cmim w=2.6u l=2.6u
XC13_6 TOPN BN5 cap_cmim w=2.6u l=2.6u
XC13_7 TOPN BN5 cap_cmim w=2.6u l=2.6u
XC13_8 TOPN BN5 cap_cmim w=2.6u l=2.6u
XC13_9 TOPP BP5 cap_cmim w=2.6u l=2.6u
XC13_10 TOPP BP5 cap_cmim w=2.6u l=2.6u
XC13_11 TOPP BP5 cap_cmim w=2.6u l=2.6u
XC13_12 TOPP BP5 cap_cmim w=2.6u l=2.6u
XC13_13 TOPP BP5 cap_cmim w=2.6u l=2.6u
XC13_14 TOPP BP5 cap_cmim w=2.6u l=2.6u
XC13_15 TOPP BP5 cap_cmim w=2.6u l=2.6u
XC13_16 TOPP BP5 cap_cmim w=2.6u l=2.6u
XC13_17 VSS VSS cap_cmim w=2.6u l=2.6u
XC14_0 VSS VSS cap_cmim w=2.6u l=2.6u
XC14_1 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC14_2 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC14_3 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC14_4 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC14_5 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC14_6 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC14_7 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC14_8 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC14_9 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC14_10 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC14_11 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC14_12 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC14_13 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC14_14 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC14_15 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC14_16 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC14_17 VSS VSS cap_cmim w=2.6u l=2.6u
XC15_0 VSS VSS cap_cmim w=2.6u l=2.6u
XC15_1 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC15_2 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC15_3 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC15_4 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC15_5 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC15_6 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC15_7 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC15_8 TOPN BN6 cap_cmim w=2.6u l=2.6u
XC15_9 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC15_10 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC15_11 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC15_12 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC15_13 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC15_14 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC15_15 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC15_16 TOPP BP6 cap_cmim w=2.6u l=2.6u
XC15_17 VSS VSS cap_cmim w=2.6u l=2.6u
XC16_0 VSS VSS cap_cmim w=2.6u l=2.6u
XC16_1 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC16_2 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC16_3 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC16_4 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC16_5 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC16_6 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC16_7 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC16_8 TOPN BN7 cap_cmim w=2.6u l=2.6u
XC16_9 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC16_10 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC16_11 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC16_12 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC16_13 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC16_14 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC16_15 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC16_16 TOPP BP7 cap_cmim w=2.6u l=2.6u
XC16_17 VSS VSS cap_cmim w=2.6u l=2.6u
XC17_0 VSS VSS cap_cmim w=2.6u l=2.6u
XC17_1 VSS VSS cap_cmim w=2.6u l=2.6u
XC17_2 VSS VSS cap_cmim w=2.6u l=2.6u
XC17_3 VSS VSS cap_cmim w=2.6u l=2.6u
XC17_4 VSS VSS cap_cmim w=2.6u l=2.6u
XC17_5 VSS VSS cap_cmim w=2.6u l=2.6u
XC17_6 VSS VSS cap_cmim w=2.6u l=2.6u
XC17_7 VSS VSS cap_cmim w=2.6u l=2.6u
XC17_8 VSS VSS cap_cmim w=2.6u l=2.6u
XC17_9 VSS VSS cap_cmim w=2.6u l=2.6u
XC17_10 VSS VSS cap_cmim w=2.6u l=2.6u
XC17_11 VSS VSS cap_cmim w=2.6u l=2.6u
XC17_12 VSS VSS cap_cmim w=2.6u l=2.6u
XC17_13 VSS VSS cap_cmim w=2.6u l=2.6u
XC17_14 VSS VSS cap_cmim w=2.6u l=2.6u
XC17_15 VSS VSS cap_cmim w=2.6u l=2.6u
XC17_16 VSS VSS cap_cmim w=2.6u l=2.6u
XC17_17 VSS VSS cap_cmim w=2.6u l=2.6u
.ends cdac8
