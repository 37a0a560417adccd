.subckt well_ring VDD
.ends
