* LO buffer: npn13G2 CML pair with a common-mode shift resistor, driving the switching quad bases
.subckt lo_buffer LOP LON QBP QBN VCM_LO VB_LO VDD VSS

* input termination
xrtp LOP VCM_LO VSS rppd w=4u l=0.5u b=0      ; 50 ohm incl. contacts, 4 um for the 2 mA RF peak
xrtn LON VCM_LO VSS rppd w=4u l=0.5u b=0
xctap VCM_LO VSS cap_cmim w=20u l=20u         ; about 0.6 pF, 12 ohm at 22 GHz
xcwp LOP VSS cparasitic c=5f
xcwn LON VSS cparasitic c=5f

* switching pair
xq1 QBN LOP TAIL VSS npn13G2 Nx=4             ; Nx=4 halves the emitter resistance, so the -6 dBm LO switches the pair harder
xq2 QBP LON TAIL VSS npn13G2 Nx=4

* loads and level shift
* R_LO is 126 ohm, half silicided poly: its +3100 ppm/K lets the swing grow with the quad's
* thermal voltage, so less headroom goes at -20 C. All of R_LO in rsil lifted D_LO by 150 mV at
* ff, wcs poly and 85 C, where the quad VCE reached 1.48 V, so the other half is rppd.
xrlp TOP LP VSS rsil w=2u l=16.7u b=0         ; 63 ohm, 2 um for 3.1 mA
xrlp2 LP QBP VSS rppd w=6u l=1.19u b=0        ; 63 ohm, 0.19 V a side at the quad at tt with the rsil half
xrln TOP LN VSS rsil w=2u l=16.7u b=0
xrln2 LN QBN VSS rppd w=6u l=1.19u b=0
xrcm VDD TOP VSS rppd w=12u l=10.02u b=0      ; R_CM 223 ohm sets D_LO at 0.90 V, 12 um for 3.1 mA
xcwqp QBP VSS cparasitic c=10f
xcwqn QBN VSS cparasitic c=10f

* tail
xmt1 TAIL VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u  ; six times the VB_LO reference, 3 mA; L = 1 um for matching and output resistance
xmt2 TAIL VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xmt3 TAIL VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xmt4 TAIL VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xmt5 TAIL VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xmt6 TAIL VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u

.ends lo_buffer
