.subckt dynamic_nand A B PRE_B Y VDD VSS
XMN1 Y B MID VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMN2 MID A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP Y PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2
.ends
