* LO buffer: npn13G2 CML pair with a common-mode shift resistor, driving the switching quad bases
.subckt lo_buffer LOP LON QBP QBN VCM_LO VB_LO VDD VSS

* input termination
xrtp LOP VCM_LO VSS rppd w=4u l=0.5u b=0      ; 50 ohm incl. contacts, 4 um for the 2 mA RF peak
xrtn LON VCM_LO VSS rppd w=4u l=0.5u b=0
xctap VCM_LO VSS cap_cmim w=20u l=20u         ; about 0.6 pF, 12 ohm at 22 GHz
xcwp LOP VSS cparasitic c=5f
xcwn LON VSS cparasitic c=5f

* switching pair
xq1 QBN LOP TAIL VSS npn13G2 Nx=2             ; Nx=1 crowds at the 3 mA peak, Nx=3 lifts the tail VDS
xq2 QBP LON TAIL VSS npn13G2 Nx=2

* loads and level shift
xrlp TOP QBP VSS rppd w=6u l=2.27u b=0        ; R_LO 110 ohm, 0.17 V a side at the quad, 6 um for 1.6 mA
xrln TOP QBN VSS rppd w=6u l=2.27u b=0
xrcm VDD TOP VSS rppd w=12u l=10.15u b=0      ; R_CM 226 ohm centres D_LO at 0.865 V, 12 um for 3.1 mA
xcwqp QBP VSS cparasitic c=10f
xcwqn QBN VSS cparasitic c=10f

* tail
xmt1 TAIL VB_LO VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u  ; 24 fingers of the VB_LO reference, 3 mA
xmt2 TAIL VB_LO VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xmt3 TAIL VB_LO VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xmt4 TAIL VB_LO VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xmt5 TAIL VB_LO VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xmt6 TAIL VB_LO VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u

.ends lo_buffer
