* HBT switching quad, sixteen unit devices laid out in common centroid
.subckt quad QBP QBN EP EN CP CN VSS

* each switch is four Nx=1 units at 1 mA, 0.38 of the 2.6 mA peak-fT current rather than the 0.7
* the quad was first sized for. The kit draws one 10% area mismatch per instance, which at the
* LO crossing moves a unit's VBE and its I RE drop together, so four units a switch bring the
* IF offset from 44 to 25 mV at the slow corners; the lower density costs no conversion gain.
xq1a CP QBP EP VSS npn13G2 Nx=1
xq1b CP QBP EP VSS npn13G2 Nx=1
xq1c CP QBP EP VSS npn13G2 Nx=1
xq1d CP QBP EP VSS npn13G2 Nx=1
xq2a CN QBN EP VSS npn13G2 Nx=1
xq2b CN QBN EP VSS npn13G2 Nx=1
xq2c CN QBN EP VSS npn13G2 Nx=1
xq2d CN QBN EP VSS npn13G2 Nx=1
xq3a CP QBN EN VSS npn13G2 Nx=1
xq3b CP QBN EN VSS npn13G2 Nx=1
xq3c CP QBN EN VSS npn13G2 Nx=1
xq3d CP QBN EN VSS npn13G2 Nx=1
xq4a CN QBP EN VSS npn13G2 Nx=1
xq4b CN QBP EN VSS npn13G2 Nx=1
xq4c CN QBP EN VSS npn13G2 Nx=1
xq4d CN QBP EN VSS npn13G2 Nx=1
.ends quad
