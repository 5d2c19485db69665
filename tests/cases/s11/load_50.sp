* Stand-in for the mixer in the S11 bench: 50 ohm across the RF pins
.subckt mixer RFP RFN LOP LON IFP IFN IREF VDD VSS
rin RFP RFN 50
rdcp RFP VSS 1meg
rdcn RFN VSS 1meg
rlo LOP LON 100
rdclo LOP VSS 1meg
rifp IFP VSS 1meg
rifn IFN VSS 1meg
rref IREF VSS 1k
.ends mixer
