* mirror: schematic netlist written by lacis from its placement record
.subckt mirror IN OUT VSS
XMR IN IN VSS VSS sg13_hv_nmos w=8u l=1u ng=4
XMO OUT IN VSS VSS sg13_hv_nmos w=16u l=1u ng=8
XMDL VSS VSS VSS VSS sg13_hv_nmos w=4u l=1u ng=2
XMDR VSS VSS VSS VSS sg13_hv_nmos w=4u l=1u ng=2
.ends mirror
