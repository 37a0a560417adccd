* cmim_array and cmim_decoupler as an extraction would give them, with plain capacitors for the MIM units
* The sampling array has a node (FLOAT) that touches only capacitors.
.subckt cmim_array TOP BOT
RW0 TOP T0 2.5
RW1 TOP T1 2.5
RW2 TOP T2 2.5
RW3 TOP T3 2.5
CU0 T0 BOT 100f
CU1 T1 BOT 100f
CU2 T2 BOT 100f
CU3 T3 BOT 100f
CTOP TOP 0 1.5f
CBOT BOT 0 18f
CFLOAT0 TOP FLOAT 0.8f
CFLOAT1 FLOAT 0 0.8f
.ends

.subckt cmim_decoupler TOP BOT
RW0 TOP T0 1.2
CU0 T0 BOT 2.2p
CBOT BOT 0 96f
.ends
