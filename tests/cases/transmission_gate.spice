.subckt transmission_gate A B EN EN_B VDD VSS
XMN A EN B VSS sg13_lv_nmos w=1u l=0.13u ng=2
XMP A EN_B B VDD sg13_lv_pmos w=2u l=0.13u ng=2
.ends
