* cmim_array and cmim_decoupler capacitance at 1 MHz
* The second copy of each cell has both plates on one source, so only their capacitance to the substrate
* carries current.

VSAMPLE sample_top 0 dc 0 ac 1
VSAMPLE_BOTTOM sample_plates 0 dc 0 ac 1
VDECOUPLE decouple_top 0 dc 0 ac 1
VDECOUPLE_BOTTOM decouple_plates 0 dc 0 ac 1

XSAMPLE sample_top 0 cmim_array
XSAMPLE_BOTTOM sample_plates sample_plates cmim_array
XDECOUPLE decouple_top 0 cmim_decoupler
XDECOUPLE_BOTTOM decouple_plates decouple_plates cmim_decoupler

* An extracted node that touches only capacitors has no DC path, and the operating point then needs gmin
* and source stepping. The 1e12 ohm shunt gives every node a path and moves no figure by 1 ppm at 1 MHz.
.option rshunt=1e12

.control
ac lin 1 1meg 1meg

* CAPACITANCE FROM SOURCE CURRENT
let omega = 2 * pi * 1meg
let sampling_cap_ff = -imag(i(VSAMPLE)) / omega * 1e15
let sampling_bottom_parasitic_ff = -imag(i(VSAMPLE_BOTTOM)) / omega * 1e15
let decoupler_cap_ff = -imag(i(VDECOUPLE)) / omega * 1e15
let decoupler_bottom_parasitic_ff = -imag(i(VDECOUPLE_BOTTOM)) / omega * 1e15
print sampling_cap_ff sampling_bottom_parasitic_ff decoupler_cap_ff decoupler_bottom_parasitic_ff
.endc

.end
