* IF amplifier of the image-reject mixer: restores gain and level after the polyphase filter
.subckt if_amp INP INN DQP DQN OUTP OUTN VB_LO VDD VSS

* input coupling
* The filter outputs sit two VBE below the core collectors and carry the I path's offset, so MIMs
* block them. The bases return to VBB, 0.84 of the collectors' common mode.
xccp INP BP cap_cmim w=9.95u l=9.95u            $ 150 fF
xccn INN BN cap_cmim w=9.95u l=9.95u
xrbp BP VBB VSS rppd w=2u l=11.3u b=0           $ 1.5 kohm
xrbn BN VBB VSS rppd w=2u l=11.3u b=0
xwbp BP VSS cparasitic c=5f
xwbn BN VSS cparasitic c=5f

* dummy load of the quadrature outputs
* The filter's unused outputs must see what its used ones see, or the image leaks through. The
* MIM stands for the pair's input capacitance.
xcdp DQP DDP cap_cmim w=9.95u l=9.95u
xcdn DQN DDN cap_cmim w=9.95u l=9.95u
xrdp DDP VBB VSS rppd w=2u l=11.3u b=0
xrdn DDN VBB VSS rppd w=2u l=11.3u b=0
xcip DDP VSS cap_cmim w=4.45u l=4.45u           $ 31 fF
xcin DDN VSS cap_cmim w=4.45u l=4.45u
xwdp DDP VSS cparasitic c=5f
xwdn DDN VSS cparasitic c=5f

* base level
* VBB follows the collectors rather than VDD, so each base stays 0.36 to 0.39 V under its
* collector at every corner. The ratio splits the collector level between the pair and the tails: VCE
* under 1.5 V at 2.625 V and -20 C, and the tails' VDS under 1.2 V at 2.625 V and 85 C.
xrvp OUTP VBB VSS rppd w=1u l=38.0u b=0         $ 9.9 kohm
xrvn OUTN VBB VSS rppd w=1u l=38.0u b=0
xrvb VBB VSS VSS rppd w=1u l=100.3u b=0         $ 26 kohm, 67 uA
xcvb VBB VSS cap_cmim w=14u l=14u               $ 300 fF

* pair, four Nx=1 units a side at the sink density
* The amplifier's own VBE error reaches the output times its gain, so each side averages four
* mismatch draws.
xq1a OUTN BP EP VSS npn13G2 Nx=1
xq1b OUTN BP EP VSS npn13G2 Nx=1
xq1c OUTN BP EP VSS npn13G2 Nx=1
xq1d OUTN BP EP VSS npn13G2 Nx=1
xq2a OUTP BN EN VSS npn13G2 Nx=1
xq2b OUTP BN EN VSS npn13G2 Nx=1
xq2c OUTP BN EN VSS npn13G2 Nx=1
xq2d OUTP BN EN VSS npn13G2 Nx=1
* The gain from INP/INN is 1.45 to 1.7 with the coupling, below the usual 2 because the filter
* loses 2 dB rather than 3 to 4. More gain would narrow ef_out's window at ss_cold.
xre EP EN VSS rppd w=4u l=1.58u b=0             $ 120 ohm between split tails
xwep EP VSS cparasitic c=5f
xwen EN VSS cparasitic c=5f

* loads
* A 0.3 V drop rather than the 0.5 V of the core's IF node. ef_out's sinks sit on VB_EF, two VBE
* and 0.2 V above ground, and its followers' collectors 0.15 V under VDD. At 2.375 V and -20 C
* that leaves a 0.30 V window for the collectors, and 0.3 V under VDD is its middle, so both
* stay out of saturation with up to 0.3 V peak differential here.
xrcp VDD OUTP VSS rppd w=6u l=4.00u b=0         $ 185 ohm
xrcn VDD OUTN VSS rppd w=6u l=4.00u b=0
xwop OUTP VSS cparasitic c=10f
xwon OUTN VSS cparasitic c=10f

* tails, three VB_LO units a side behind 100 ohm, which takes 0.14 V off their VDS when hot
xrtp EP SP VSS rppd w=4u l=1.27u b=0
xrtn EN SN VSS rppd w=4u l=1.27u b=0
xmtp1 SP VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xmtp2 SP VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xmtp3 SP VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xmtn1 SN VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xmtn2 SN VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
xmtn3 SN VB_LO VSS VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=52.64u pd=43.04u
.ends if_amp
