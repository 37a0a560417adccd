* comparator node x capacitance from a current step
* The pair is held off and x is precharged by the reset. A 2 uA step then pulls x down, and c_x is the charge
* over the fall from 1.1 V to 0.8 V, which spans most of the swing from VDD to the threshold stage's trip. The
* step in IX and in c_x must agree.

VDD vdd 0 {vdd}
IB vdd ibias 2.5u
VR rst_b 0 pwl(0 0 1n 0 1.04n {vdd})
VINP inp 0 0
VINN inn 0 0
IX x 0 pwl(0 0 2n 0 2.01n 2u)

.tran 2p 6n

.control
run
meas tran t_high when v(x) = 1.1 fall=1
meas tran t_low when v(x) = 0.8 fall=1
let c_x = 2u * (t_low - t_high) / (1.1 - 0.8)
print c_x
.endc

.end
