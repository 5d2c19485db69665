* LO driver: a gain stage and the output stage of lo_buffer, from the polyphase filter to one quad
.subckt lo_drv INP INN QBP QBN VB_LO VDD VSS

* input coupling
* The filter passes the followers' DC, about 0.6 V at 2.375 V and -20 C, which would leave the
* tail no room. MIMs block it, and the bases take the common mode of this stage's own
* collectors, 0.9 V under VDD like the preamp's bases. VCB then sits at zero, and VCM_LO, whose
* 8.6 kohm feed is sized for one buffer, carries no base current of the two drivers.
xccp INP BP cap_cmim w=14u l=14u               ; 300 fF
xccn INN BN cap_cmim w=14u l=14u
xrbp BP MC VSS rppd w=1u l=11.3u b=0           ; 3 kohm, 160 MHz corner with the MIMs
xrbn BN MC VSS rppd w=1u l=11.3u b=0
xrcp MP MC VSS rppd w=1u l=11.3u b=0           ; MC is the collectors' midpoint
xrcn MN MC VSS rppd w=1u l=11.3u b=0
xwbp BP VSS cparasitic c=5f
xwbn BN VSS cparasitic c=5f

* gain stage
* The filter leaves about 80 mV at the bases at ss_hot, too little to switch the output pair,
* so this stage lifts it to about 0.23 V. At 22 GHz its gain is set by the 36 fF a side on its
* collectors, and the loads are as large as the 0.9 V drop allows. The collectors sit 0.9 V
* under VDD, where VCM_LO puts the preamp's bases, so the output pair and its tail run as in
* lo_buffer.
* Every device is split into Nx=1 units because the kit draws one area mismatch of 10% per
* npn13G2 instance, and the I and Q drivers' delays must agree to 0.13 ps for each degree. A
* coil on these collectors would give the gain at less current, but it turns that 10% on the
* output pair's junction capacitance into I/Q phase, 4.6 deg sigma at the quads in a small-signal
* mismatch run at ss_hot against about 0.5 deg with resistive loads.
xq3a MN BP TAIL1P VSS npn13G2 Nx=1
xq3b MN BP TAIL1P VSS npn13G2 Nx=1
xq4a MP BN TAIL1N VSS npn13G2 Nx=1
xq4b MP BN TAIL1N VSS npn13G2 Nx=1
xr1p TOP1 MP VSS rppd w=2u l=7.20u b=0         ; 967 ohm
xr1n TOP1 MN VSS rppd w=2u l=7.20u b=0
xr1cm VDD TOP1 VSS rppd w=12u l=2.31u b=0      ; 56 ohm
xwmp MP VSS cparasitic c=5f
xwmn MN VSS cparasitic c=5f

* split tail, degenerated at DC only
* The output pair is DC coupled, so this stage's own offset reaches it times the stage's DC
* gain. Mismatch samples with one tail node showed 60 to 300 mV there, enough to unbalance the
* output pair and move the I phase by up to 24 deg. R_E takes the DC gain down to about 1.1,
* and the MIM shorts it above 100 MHz, so the 22 GHz gain is kept.
xre TAIL1P TAIL1N VSS rppd w=2u l=12.31u b=0   ; 1.6 kohm
xce TAIL1P TAIL1N cap_cmim w=26u l=26u         ; 1 pF, 7 ohm at 22 GHz
xwep TAIL1P VSS cparasitic c=5f
xwen TAIL1N VSS cparasitic c=5f

* tail sinks, one and three quarter VB_LO units a side, 0.84 mA
* The filter hands on the followers' common-mode second harmonic, which moves the emitters,
* and the sinks' drain capacitance turns that into a 44 GHz tail current. Mixed with the LO it
* shifts the phase, by a different amount in I and Q. The resistors hide that capacitance.
xrtp TAIL1P SP VSS rppd w=1u l=1.30u b=0       ; 407 ohm
xrtn TAIL1N SN VSS rppd w=1u l=1.30u b=0
xmg1 SP VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xmg2 SP VB_LO VSS VSS sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=41.88u pd=32.28u   ; six fingers of the unit
xmg3 SN VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xmg4 SN VB_LO VSS VSS sg13_lv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=41.88u pd=32.28u
xwsp SP VSS cparasitic c=5f
xwsn SN VSS cparasitic c=5f

* output pair, two Nx=1 units a side
* Half the units of lo_buffer's pair halve its junction and Miller capacitance, the load of the
* gain stage. At ss_hot one unit a side gave 5% less swing at the quad, its emitter resistance
* being too large to switch, and three units 3% less.
xq1a QBN MP TAIL VSS npn13G2 Nx=1
xq1b QBN MP TAIL VSS npn13G2 Nx=1
xq2a QBP MN TAIL VSS npn13G2 Nx=1
xq2b QBP MN TAIL VSS npn13G2 Nx=1

* loads and level shift, R_LO and R_CM of lo_buffer
xrlp TOP LP VSS rsil w=2u l=16.7u b=0          ; R_LO 126 ohm, half rsil and half rppd as in lo_buffer
xrlp2 LP QBP VSS rppd w=6u l=1.19u b=0
xrln TOP LN VSS rsil w=2u l=16.7u b=0
xrln2 LN QBN VSS rppd w=6u l=1.19u b=0
xrcm VDD TOP VSS rppd w=12u l=10.02u b=0       ; R_CM 223 ohm, D_LO 0.90 V
xcwqp QBP VSS cparasitic c=10f
xcwqn QBN VSS cparasitic c=10f

* tail, I_LO of lo_buffer
xmt1 TAIL VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xmt2 TAIL VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xmt3 TAIL VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xmt4 TAIL VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xmt5 TAIL VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xmt6 TAIL VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
.ends lo_drv
