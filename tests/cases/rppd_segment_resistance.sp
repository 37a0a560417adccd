* resistance of one rppd segment at 20 uA
* The subcircuit rppd_segment holds one segment of rppd_string between TOP and BOT, with its substrate tie
* at ground.

ISEGMENT 0 top 20u

X1 top 0 rppd_segment

.control
op
let segment_ohm = v(top) / 20u
print segment_ohm
.endc

.end
