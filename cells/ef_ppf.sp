* I or Q follower pair of the image-reject mixer: core collectors into the IF polyphase filter
.subckt ef_ppf INP INN OUTP OUTN VB_LO VDD VSS

* followers
* Both collectors share one resistor, so the differential signal cancels there and CF stays an AC ground.
xrec VDD CF VSS rppd w=8u l=1.42u b=0                   $ 54 ohm, about 0.1 V at 1.9 mA
xccf CF VSS cap_cmim w=26u l=26u                        $ 1 pF bypass
* About 1 mA a side: the filter's first stage is 200 ohm, so the peak signal current stays
* inside the bias up to the IF level of the mixer's compression point. Two Nx=2 units a follower,
* since the kit draws one area mismatch per instance and the VBE error reaches the filter whole.
xqfp1 CF INP OUTP VSS npn13G2 Nx=2
xqfp2 CF INP OUTP VSS npn13G2 Nx=2
xqfn1 CF INN OUTN VSS npn13G2 Nx=2
xqfn2 CF INN OUTN VSS npn13G2 Nx=2

* sinks, two VB_LO units a side behind 450 ohm
* An npn sink on VB_EF sits at VB_EF less the output level, +77 mV at ss_cold, so it saturates.
* The MOS units do not, and the resistor takes 0.43 V off their VDS, under 1.1 V at 2.625 V.
* Two units rather than three keep mixer_ir 5 mW under its power limit at typical.
xrsp OUTP SP VSS rppd w=4u l=6.66u b=0                  $ 450 ohm
xrsn OUTN SN VSS rppd w=4u l=6.66u b=0
xmsp1 SP VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xmsp2 SP VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xmsn1 SN VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xmsn2 SN VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u

* wire loads
xwip INP VSS cparasitic c=5f
xwin INN VSS cparasitic c=5f
xwop OUTP VSS cparasitic c=10f
xwon OUTN VSS cparasitic c=10f
.ends ef_ppf
