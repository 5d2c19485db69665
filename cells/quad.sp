* HBT switching quad, eight unit devices laid out in common centroid
.subckt quad QBP QBN EP EN CP CN VSS

* each switch is two Nx=1 units: 2 mA a unit is 0.76 of the 2.6 mA peak-fT current, the
* Kirk knee is at 6.3 mA, and the kit draws one area mismatch per instance, so two units
* average it as the cross-coupled layout does
xq1a CP QBP EP VSS npn13G2 Nx=1
xq1b CP QBP EP VSS npn13G2 Nx=1
xq2a CN QBN EP VSS npn13G2 Nx=1
xq2b CN QBN EP VSS npn13G2 Nx=1
xq3a CP QBN EN VSS npn13G2 Nx=1
xq3b CP QBN EN VSS npn13G2 Nx=1
xq4a CN QBP EN VSS npn13G2 Nx=1
xq4b CN QBP EN VSS npn13G2 Nx=1
.ends quad
