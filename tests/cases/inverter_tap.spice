.subckt inverter_tap IN OUT VDD VSS
XMN OUT IN VSS VSS sg13_lv_nmos w=0.5u l=0.245u ng=1
XMP OUT IN VDD VDD sg13_lv_pmos w=1u l=0.245u ng=1
.ends
