* LO emitter followers: the preamp's outputs into the polyphase filter
.subckt lo_ef INP INN OUTP OUTN VB_LO VDD VSS

* preamp output filter
* The preamp switches, so its output currents carry a third harmonic and a common-mode second
* harmonic. The polyphase filter passes both unequally to I and Q, and the limiting drivers turn
* that into phase error. These MIMs are part of the tank that lo_coil forms on the preamp's
* outputs, about 115 fF a side, which holds the third harmonic there near 3%. For the common
* mode they are the only filter.
xcfp VDD INP cap_cmim w=6.00u l=6.00u          ; 55 fF
xcfn VDD INN cap_cmim w=6.00u l=6.00u

* collector drop
* The bases sit D_LO below VDD, so with the collectors on VDD the VCE would reach 1.9 V at
* 2.625 V and -20 C. A shared resistor takes 0.6 V off; the differential currents cancel in it
* and the MIM holds CE at AC ground.
xrc VDD CE VSS rppd w=20u l=15.65u b=0         ; 206 ohm, 0.6 V at 2.9 mA
xcce CE VSS cap_cmim w=20u l=20u               ; 0.6 pF

* followers
xqp CE INP OUTP VSS npn13G2 Nx=4               ; low emitter and base resistance against the filter
xqn CE INN OUTN VSS npn13G2 Nx=4

* sinks
* NMOS units of the VB_LO reference rather than npn sinks on VB_EF: the outputs sit one VBE
* below the preamp's outputs, near 0.6 V at 2.375 V and -20 C, where a degenerated npn sink
* would saturate. A unit has 23 fF on its drain, and three of them on the output would take
* more than their own 1.4 mA at the tank's swing, so the followers cut off and made a
* common-mode second harmonic of 25 mV. The resistors hide most of that capacitance at 22 GHz
* and leave the sinks 0.2 V at 2.375 V and -20 C.
xrsp OUTP SP VSS rppd w=4u l=4.62u b=0         ; 316 ohm
xrsn OUTN SN VSS rppd w=4u l=4.62u b=0
xsp1 SP VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xsp2 SP VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xsp3 SP VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xsn1 SN VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xsn2 SN VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xsn3 SN VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u

* wire loads
xwip INP VSS cparasitic c=5f
xwin INN VSS cparasitic c=5f
xwop OUTP VSS cparasitic c=10f
xwon OUTN VSS cparasitic c=10f
.ends lo_ef
