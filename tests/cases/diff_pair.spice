.subckt diff_pair INP INN DP DN TAIL VSS
XMDP_0 DP INP TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMDP_1 DP INP TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMDN_0 DN INN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMDN_1 DN INN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1
.ends
