* LO emitter followers: the preamp's outputs into the polyphase filter
.subckt lo_ef INP INN OUTP OUTN VB_LO VDD VSS

* preamp output filter
* The preamp's outputs carry 7% third harmonic and a common-mode second harmonic of a quarter
* of the fundamental. The polyphase filter passes both unequally to I and Q, and the limiting
* drivers turn that into 2 to 3 deg of phase error. These MIMs put a pole near 16 GHz on the
* preamp's outputs against R_LO, in both modes, which keeps the error within 0.8 deg at every
* corner for about 4 dB of swing.
xcfp VDD INP cap_cmim w=6.00u l=6.00u          ; 55 fF
xcfn VDD INN cap_cmim w=6.00u l=6.00u

* collector drop
* The bases sit D_LO below VDD, so with the collectors on VDD the VCE would reach 1.9 V at
* 2.625 V and -20 C. A shared resistor takes 0.6 V off; the differential currents cancel in it
* and the MIM holds CE at AC ground.
xrc VDD CE VSS rppd w=20u l=11.73u b=0         ; 156 ohm, 20 um for 3.8 mA
xcce CE VSS cap_cmim w=20u l=20u               ; 0.6 pF

* followers
xqp CE INP OUTP VSS npn13G2 Nx=4               ; low emitter and base resistance against the filter's 90 ohm
xqn CE INN OUTN VSS npn13G2 Nx=4

* sinks
* NMOS units of the VB_LO reference rather than npn sinks on VB_EF: the outputs sit one VBE
* below the preamp's outputs, near 0.5 V at 2.375 V and -20 C, where a degenerated npn sink
* would saturate.
xsp1 OUTP VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xsp2 OUTP VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xsp3 OUTP VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xsp4 OUTP VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xsn1 OUTN VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xsn2 OUTN VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xsn3 OUTN VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xsn4 OUTN VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u

* wire loads
xwip INP VSS cparasitic c=5f
xwin INN VSS cparasitic c=5f
xwop OUTP VSS cparasitic c=10f
xwon OUTN VSS cparasitic c=10f
.ends lo_ef
