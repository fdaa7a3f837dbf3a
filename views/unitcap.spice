* unitcap: schematic netlist written by lacis from its placement record
.subckt unitcap TOP BOT VSS
XC0_0 VSS VSS cap_cmim w=2.6u l=2.6u
XC0_1 VSS VSS cap_cmim w=2.6u l=2.6u
XC0_2 VSS VSS cap_cmim w=2.6u l=2.6u
XC1_0 VSS VSS cap_cmim w=2.6u l=2.6u
XC1_1 TOP BOT cap_cmim w=2.6u l=2.6u
XC1_2 VSS VSS cap_cmim w=2.6u l=2.6u
XC2_0 VSS VSS cap_cmim w=2.6u l=2.6u
XC2_1 VSS VSS cap_cmim w=2.6u l=2.6u
XC2_2 VSS VSS cap_cmim w=2.6u l=2.6u
.ends unitcap
