* pair: schematic netlist written by lacis from its placement record
.subckt pair DA DB GA GB S VDD
XMA DA GA S VDD sg13_hv_pmos w=16u l=0.5u ng=8
XMB DB GB S VDD sg13_hv_pmos w=16u l=0.5u ng=8
XMDL S S S VDD sg13_hv_pmos w=4u l=0.5u ng=2
XMDR S S S VDD sg13_hv_pmos w=4u l=0.5u ng=2
.ends pair
