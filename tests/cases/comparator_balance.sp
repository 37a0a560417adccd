* comparator preamplifier at balance, for the Pelgrom and delay hand estimates
* Both inputs sit at the 0.90 V level with 2.5 uA into IBIAS and RST_B high. The comparator's own instances are
* placed at the top level by the test, so XP and XL are the pair and the load.

VDD vdd 0 {vdd}
IB vdd ibias 2.5u
VR rst_b 0 {vdd}
VINP inp 0 0.90
VINN inn 0 0.90

.control
op
let gm_pair = @n.xp.xmdn_0.nsg13_lv_nmos[gm]
let gm_load = @n.xl.xmout0_0.nsg13_lv_pmos[gm]
print gm_pair gm_load
.endc

.end
