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
* R_LO is silicided poly, whose +3100 ppm/K makes the swing follow the quad's thermal voltage:
* more swing where the switches are hot and slow, less headroom spent at -20 C.
xrlp TOP QBP VSS rsil w=2u l=34.9u b=0        ; R_LO 126 ohm, 0.19 V a side at the quad at tt, 2 um for 3.1 mA
xrln TOP QBN VSS rsil w=2u l=34.9u b=0
xrcm VDD TOP VSS rppd w=12u l=10.02u b=0      ; R_CM 223 ohm sets D_LO at 0.90 V, 12 um for 3.1 mA
xcwqp QBP VSS cparasitic c=10f
xcwqn QBN VSS cparasitic c=10f

* tail
xmt1 TAIL VB_LO VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u  ; six times the VB_LO reference, 3 mA
xmt2 TAIL VB_LO VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xmt3 TAIL VB_LO VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xmt4 TAIL VB_LO VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xmt5 TAIL VB_LO VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xmt6 TAIL VB_LO VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u

.ends lo_buffer
