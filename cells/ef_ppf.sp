* I or Q follower pair of the image-reject mixer: core collectors into the IF polyphase filter
.subckt ef_ppf INP INN OUTP OUTN VB_EF VDD VSS

* followers
* Both collectors share one resistor, so the differential signal cancels there and CF stays an AC ground.
xrec VDD CF VSS rppd w=8u l=1.42u b=0                   $ 54 ohm, the 0.15 V drop of ef_out at 2.8 mA
xccf CF VSS cap_cmim w=26u l=26u                        $ 1 pF bypass
* 1.4 mA a side: the filter's first stage is 200 ohm, so the peak signal current stays well
* inside the bias at the IF level of the mixer's compression point. Two Nx=2 units a follower,
* since the kit draws one area mismatch per instance and the VBE error reaches the filter whole.
xqfp1 CF INP OUTP VSS npn13G2 Nx=2
xqfp2 CF INP OUTP VSS npn13G2 Nx=2
xqfn1 CF INN OUTN VSS npn13G2 Nx=2
xqfn2 CF INN OUTN VSS npn13G2 Nx=2

* sinks, 1.4 mA with 0.2 V degeneration
* 0.35 mA an emitter and 0.2 V on the resistor, as in the ef_out sinks, so the VB_EF reference
* sets 1.4 mA here as it sets 3.5 mA there
xqsp OUTP VB_EF ESP VSS npn13G2 Nx=4
xqsn OUTN VB_EF ESN VSS npn13G2 Nx=4
xrsp ESP VSS VSS rppd w=6u l=2.97u b=0                  $ 143 ohm, 1.25 of the 114 ohm unit
xrsn ESN VSS VSS rppd w=6u l=2.97u b=0

* wire loads
xwip INP VSS cparasitic c=5f
xwin INN VSS cparasitic c=5f
xwop OUTP VSS cparasitic c=10f
xwon OUTN VSS cparasitic c=10f
.ends ef_ppf
