* Extraction with a capacitance that is no number
.subckt core CP CN VSS
Cw0 CP CN 1.5f
Cw1 CP VSS twof
.ends core
