* Hand-written extraction with known wiring capacitance on each net
.subckt other A B
C0 A B 1p
.ends other

.subckt core CP CN DP DN VSS
X0 DP CP g VSS npn13g2 le=70n we=0.9u
Cw0 CP CN 1.5f
Cw1 CP VSS 2.5e-15
Cw2 CN VSS 4f
C3 DP VSS 0.75f
C4 dp DN 250a
C5 DN VSS c=1.25f
+
C6 DP DP 3f
C7 dn
+ g 0.5fF
.ends core
