.subckt transmission_gate A B EN EN_B VDD VSS
XMN A EN B VSS sg13_lv_nmos w=2u l=0.245u ng=4
XMP A EN_B B VDD sg13_lv_pmos w=4.4u l=0.245u ng=4
.ends
