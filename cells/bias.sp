* Mixer bias: plain mirrors from the 100 uA reference
.subckt bias IREF VTAIL VCM_RF VCM_LO VB_LO VB_EF VBP VDD VSS

* tail reference
* A stacked diode holds XA near the 0.18 V of V_X. The drop on RA lifts the M2A gate, so M2A can run
* dense enough to share the M1A temperature drift and XA stays flat from -20 to 85 C.
xra IREF VTAIL VSS rppd w=1u l=10.5u b=0               $ 2.8 kohm, 0.28 V sets XA
xm2a VTAIL IREF XA VSS sg13_lv_nmos w=2.4u l=0.5u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u      $ about half the M1A W/L
xm1a XA VTAIL VSS VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 as=1.496p ad=0.836p ps=10.16u pd=5.16u    $ tail density, 4.4 um centres the tail on 8 mA over the corners

* VBP master and PMOS cascode bias
xpbp VBP VBP VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u          $ bleed reference, 150 uA at the bleed units' density
xhbp VCP VCP VBP VBP sg13_hv_pmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u      $ 2.5 uA/um, own well, sets VCP one VSG below VBP
xm2c VCP IREF XC VSS sg13_lv_nmos w=3.6u l=0.5u ng=3 as=0.864p ad=0.864p ps=6.24u pd=6.24u      $ 1.5 x the reference stack, same fingers
xm1c XC VTAIL VSS VSS sg13_lv_nmos w=6.6u l=0.5u ng=3 as=1.584p ad=1.584p ps=10.24u pd=10.24u

* pair replica on a tail replica
* The tail runs in triode at VDS 0.18 V, so V_X sets its current at about 50 mS. This replica sets
* V_X, and a Vth error here moves V_L 6 mV for each mV: its devices are four times the size of the
* other references to keep the quad headroom's mismatch spread down.
xprf PRF VBP VDD VDD sg13_lv_pmos w=32u l=0.3u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u          $ four masters, 600 uA
xhrf VCM_RF VCP PRF PRF sg13_hv_pmos w=120u l=0.5u ng=12 as=25.8p ad=22.8p ps=145.16u pd=124.56u    $ cascode, holds PRF at VBP
xmpr VCM_RF VCM_RF XB VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u  $ 0.1 mA/um like the pair
xm1b XB VTAIL VSS VSS sg13_lv_nmos w=26.4u l=0.5u ng=12 as=5.676p ad=5.016p ps=35.96u pd=30.96u   $ four M1C, so XB sits at XA

* LO tail reference
* D_LO is I_LO times R_CM, so this mirror's error moves the quad bases: four times the old size
xplo PLO VBP VDD VDD sg13_lv_pmos w=25.6u l=0.3u ng=8 as=5.824p ad=4.864p ps=35.64u pd=28.64u      $ 480 uA, trimmed for the 0.65 V tail VDS
xhlo VB_LO VCP PLO PLO sg13_hv_pmos w=90u l=0.5u ng=10 as=19.8p ad=17.1p ps=112.4u pd=93.8u        $ cascode
xmlo VB_LO VB_LO VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u      $ four LO tail fingers, 1/6 of the tail

* LO common mode
xrlo VDD VCM_LO VSS rppd w=1u l=33u b=0                 $ 8.5 kohm, 0.95 V with 100 uA and the 10 uA LO base current
xhcl VCM_LO VBP ND VSS sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u     $ gate on VBP holds ND near VDD - 1.7 V, under 1 V on the lv stack
xm2d ND IREF XD VSS sg13_lv_nmos w=2.4u l=0.5u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u       $ copy of the reference stack, 100 uA
xm1d XD VTAIL VSS VSS sg13_lv_nmos w=4.4u l=0.5u ng=2 as=1.496p ad=0.836p ps=10.16u pd=5.16u

* follower sink reference
* VB_EF is VBE plus 0.2 V. The ratio to a sink is 14 from the resistors (7 units against 2 in parallel).
xpef PEF VBP VDD VDD sg13_lv_pmos w=14.2u l=0.3u ng=4 as=3.763p ad=2.698p ps=24.58u pd=15.66u     $ 265 uA, 1/14 of 3.5 mA plus the sink base currents
xhef VB_EF VCP PEF PEF sg13_hv_pmos w=110u l=0.5u ng=10 as=24.2p ad=20.9p ps=136.4u pd=113.8u   $ cascode
xqef VB_EF VB_EF EEF VSS npn13G2 Nx=1                   $ near the sink density, 0.27 against 0.35 mA per emitter
xre1 EEF E1 VSS rppd w=6u l=2.37u b=0                   $ 114 ohm units, as in the sinks
xre2 E1 E2 VSS rppd w=6u l=2.37u b=0
xre3 E2 E3 VSS rppd w=6u l=2.37u b=0
xre4 E3 E4 VSS rppd w=6u l=2.37u b=0
xre5 E4 E5 VSS rppd w=6u l=2.37u b=0
xre6 E5 E6 VSS rppd w=6u l=2.37u b=0
xre7 E6 VSS VSS rppd w=6u l=2.37u b=0

* decoupling
xctl VTAIL VSS cap_cmim w=20u l=20u                     $ 0.6 pF each
xcrf VCM_RF VSS cap_cmim w=20u l=20u
xcbl VB_LO VSS cap_cmim w=20u l=20u
xcef VB_EF VSS cap_cmim w=20u l=20u
.ends bias
