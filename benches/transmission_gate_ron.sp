* transmission_gate on-resistance over the signal range

VDD vdd 0 {vdd}
VEN en 0 {vdd}
VENB en_b 0 0
VCM cm 0 0.4
VA a cm 5m
VB b cm -5m

X1 a b en en_b vdd 0 transmission_gate

.control
dc VCM 0.4 0.9 0.01
let ron = 10m / abs(i(VB))
let ron_max_ohm = vecmax(ron)
let ron_min_ohm = vecmin(ron)
print ron_max_ohm ron_min_ohm
.endc

.end
