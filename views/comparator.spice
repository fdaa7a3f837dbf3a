* comparator: netlisted by xschem from schematics/comparator.sch
.subckt comparator VINP VINN CLK EN OUTP OUTN VALID VDD VSS
*.PININFO VINP:I VINN:I CLK:I EN:I OUTP:O OUTN:O VALID:O VDD:B VSS:B
XMREF BIAS BIAS VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMRES BIAS EN VSS VSS sg13_hv_nmos w=0.5u l=15u ng=1 m=1
XMOFF BIAS EN VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 m=1
XMDEC0 VDD BIAS VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMDEC1 VDD BIAS VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMDEC2 VDD BIAS VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XICKP CLKB CLK VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XICKN CLKB CLK VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XMSW T1 CLKB VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XMTAIL0 TAIL BIAS T1 VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMTAIL1 TAIL BIAS T1 VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMTAIL2 TAIL BIAS T1 VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMTAIL3 TAIL BIAS T1 VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMTAIL4 TAIL BIAS T1 VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMTAIL5 TAIL BIAS T1 VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMTAIL6 TAIL BIAS T1 VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMTAIL7 TAIL BIAS T1 VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMTAIL8 TAIL BIAS T1 VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMTAIL9 TAIL BIAS T1 VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMINP0 DP VINP TAIL VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMINP1 DP VINP TAIL VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMINP2 DP VINP TAIL VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMINP3 DP VINP TAIL VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMINN0 DN VINN TAIL VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMINN1 DN VINN TAIL VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMINN2 DN VINN TAIL VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMINN3 DN VINN TAIL VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMLPP OP ON DP VDD sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XMLPN ON OP DN VDD sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XMLNP OP ON VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMLNN ON OP VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMRDP DP CLKB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMRDN DN CLKB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMROP OP CLKB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMRON ON CLKB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XIOPP OPB OP VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XIOPN OPB OP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XIONP ONB ON VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XIONN ONB ON VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XNQPA OUTP ONB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XNQPB OUTP OUTN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XNQNA OUTP ONB NQX VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XNQNB NQX OUTN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XNQBPA OUTN OPB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XNQBPB OUTN OUTP VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XNQBNA OUTN OPB NQBX VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XNQBNB NQBX OUTP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XOAP1 VA1 ONB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XOAP2 VX OUTN VA1 VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XOAP3 VA2 OPB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XOAP4 VX OUTP VA2 VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XOAN1 VX ONB VN1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XOAN2 VX OUTN VN1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XOAN3 VN1 OPB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XOAN4 VN1 OUTP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XIV1P VXB VX VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XIV1N VXB VX VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XIV2P VALID VXB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XIV2N VALID VXB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
.ends
