* switch: schematic netlist written by lacis from its placement record
.subckt switch IN OUT CK CKB VDD VSS
XMN OUT CK IN VSS sg13_hv_nmos w=4u l=0.45u ng=4
XMP OUT CKB IN VDD sg13_hv_pmos w=8u l=0.4u ng=4
XMNDI IN CKB IN VSS sg13_hv_nmos w=2u l=0.45u ng=2
XMNDO OUT CKB OUT VSS sg13_hv_nmos w=2u l=0.45u ng=2
XMPDI IN CK IN VDD sg13_hv_pmos w=4u l=0.4u ng=2
XMPDO OUT CK OUT VDD sg13_hv_pmos w=4u l=0.4u ng=2
.ends switch
