* The cells of bench probe
* inverter_tap, extracted by Magic
.subckt inverter_tap IN OUT VDD VSS
X0 OUT IN VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.245u pre_layout=0
X1 OUT IN VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.245u pre_layout=0
Cw0 IN OUT 4.716e-17
Cw1 IN VDD 1.3927e-16
Cw2 IN VSS 2.4081e-16
Cw3 OUT VDD 1.2344e-16
Cw4 OUT VSS 1.5963e-16
Cw5 VDD VSS 1.5318e-16
.ends inverter_tap
