.subckt string_short TOP TAP0 TAP1 TAP2 BOT VSS
XR0 BOT N1 VSS rppd w=0.5u l=1.5u b=0
XR1 N1 TAP0 VSS rppd w=0.5u l=1.5u b=0
XR2 TAP0 TAP1 VSS rppd w=0.5u l=1.5u b=0
XR3 TAP1 TAP2 VSS rppd w=0.5u l=1.5u b=0
XR4 TAP2 N5 VSS rppd w=0.5u l=1.5u b=0
XR5 N5 TOP VSS rppd w=0.5u l=1.5u b=0
.ends
