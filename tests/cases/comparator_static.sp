* comparator at rest and at balance, for the power and Vref kick checks
* A sits with INN 0.2 V below the 0.90 V INP on a supply of its own, so its operating point gives the static
* supply current, the bias included. B has both inputs at the level and INP driven in AC at 100 MHz, so the
* current into INP gives the input capacitance there.

VDD vdd 0 {vdd}
VR rst_b 0 {vdd}

VSA vdd vdd_a 0
IBA vdd_a ibias_a 2.5u
VINPA inp_a 0 0.90
VINNA inn_a 0 0.70
XA inp_a inn_a rst_b ibias_a out_a vdd_a 0 comparator

IBB vdd ibias_b 2.5u
VINPB inp_b 0 dc 0.90 ac 1
VINNB inn_b 0 0.90
XB inp_b inn_b rst_b ibias_b out_b vdd 0 comparator

.control
op
let static_uw = i(VSA) * v(vdd) * 1e6
print static_uw
ac lin 1 100meg 100meg
let input_ff = abs(imag(i(VINPB))) / (2 * pi * 100e6) * 1e15
print input_ff
.endc

.end
