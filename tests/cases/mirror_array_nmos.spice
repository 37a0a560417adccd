.subckt mirror_small REF OUT0 OUT1 VSS
XMREF_0 REF REF VSS VSS sg13_lv_nmos w=1u l=0.5u ng=2
XMREF_1 REF REF VSS VSS sg13_lv_nmos w=1u l=0.5u ng=2
XMOUT0_0 OUT0 REF VSS VSS sg13_lv_nmos w=1u l=0.5u ng=2
XMOUT0_1 OUT0 REF VSS VSS sg13_lv_nmos w=1u l=0.5u ng=2
XMOUT1_0 OUT1 REF VSS VSS sg13_lv_nmos w=1u l=0.5u ng=2
XMOUT1_1 OUT1 REF VSS VSS sg13_lv_nmos w=1u l=0.5u ng=2
XMOUT1_2 OUT1 REF VSS VSS sg13_lv_nmos w=1u l=0.5u ng=2
XMOUT1_3 OUT1 REF VSS VSS sg13_lv_nmos w=1u l=0.5u ng=2
XMOUT1_4 OUT1 REF VSS VSS sg13_lv_nmos w=1u l=0.5u ng=2
XMOUT1_5 OUT1 REF VSS VSS sg13_lv_nmos w=1u l=0.5u ng=2
.ends
