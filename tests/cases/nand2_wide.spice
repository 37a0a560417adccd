.subckt nand2_wide A B Y VDD VSS
XMN1 Y B MID VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMN2 MID A VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP1 Y A VDD VDD sg13_lv_pmos w=1.2u l=0.16u ng=1
XMP2 Y B VDD VDD sg13_lv_pmos w=1.2u l=0.16u ng=1
.ends
