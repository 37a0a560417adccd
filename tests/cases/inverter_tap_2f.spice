.subckt inverter_tap IN OUT VDD VSS
XMN OUT IN VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2
XMP OUT IN VDD VDD sg13_lv_pmos w=2.4u l=0.5u ng=2
.ends
