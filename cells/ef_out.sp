* IF output: npn13G2 emitter followers into the 100 ohm differential load
.subckt ef_out INP INN IFP IFN VB_EF VDD VSS

* followers
* Both collectors share one resistor, so the differential signal cancels there and CF stays an AC ground.
xrec VDD CF VSS rppd w=20u l=1.42u b=0                  $ 22 ohm, 7 mA drops 0.15 V so VCE stays under 1.3 V when cold
xccf CF VSS cap_cmim w=30u l=30u                        $ 1.35 pF bypass
* 3.5 mA a side in Nx=8, which keeps the input near 22 fF with gain above 0.78; each follower
* is two Nx=4 units, since the kit draws one area mismatch per instance and a follower's VBE
* error reaches the IF output whole
xqfp1 CF INP IFP VSS npn13G2 Nx=4
xqfp2 CF INP IFP VSS npn13G2 Nx=4
xqfn1 CF INN IFN VSS npn13G2 Nx=4
xqfn2 CF INN IFN VSS npn13G2 Nx=4

* sinks, 3.5 mA with 0.2 V degeneration
xqsp IFP VB_EF ESP VSS npn13G2 Nx=10                    $ VCE 1.0 to 1.14 V at 2.625 V
xqsn IFN VB_EF ESN VSS npn13G2 Nx=10
xrsp1 ESP VSS VSS rppd w=6u l=2.37u b=0                 $ two 114 ohm units of the bias reference resistor, 0.29 mA/um
xrsp2 ESP VSS VSS rppd w=6u l=2.37u b=0
xrsn1 ESN VSS VSS rppd w=6u l=2.37u b=0
xrsn2 ESN VSS VSS rppd w=6u l=2.37u b=0

* wire loads
xwip INP VSS cparasitic c=5f
xwin INN VSS cparasitic c=5f
xwop IFP VSS cparasitic c=10f
xwon IFN VSS cparasitic c=10f
.ends ef_out
