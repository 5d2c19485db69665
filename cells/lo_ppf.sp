* LO polyphase filter, two RC stages at 22 GHz
.subckt lo_ppf INP INN IP IN QP QN VSS

* first stage
* Only INP and INN drive it, and its other two inputs meet at TAP, which stays at the common
* mode, so the stage is an RC-CR pair: A2 leads A1 by exactly 90 deg at any RC, and the second
* stage evens out the amplitudes. Pole at 19.0 GHz.
* The filter runs at 216 ohm rather than 150, so the followers drive about 0.7 times the current
* for the same swing.
xrtp INP TAP VSS rppd w=1u l=7.47u b=0         ; 2 kohm each, the DC path to TAP
xrtn INN TAP VSS rppd w=1u l=7.47u b=0
xctap TAP VSS cap_cmim w=10u l=10u             ; 150 fF
xr1a INP A1 VSS rppd w=4u l=3.06u b=0          ; 216 ohm
xc1a TAP A1 cap_cmim w=5.03u l=5.03u           ; 39 fF
xr1b TAP A2 VSS rppd w=4u l=3.06u b=0
xc1b INP A2 cap_cmim w=5.03u l=5.03u
xr1c INN A3 VSS rppd w=4u l=3.06u b=0
xc1c TAP A3 cap_cmim w=5.03u l=5.03u
xr1d TAP A4 VSS rppd w=4u l=3.06u b=0
xc1d INN A4 cap_cmim w=5.03u l=5.03u

* second stage, pole at 27.4 GHz
xr2a A1 IP VSS rppd w=4u l=3.06u b=0
xc2a A4 IP cap_cmim w=4.18u l=4.18u            ; 27 fF
xr2b A2 QP VSS rppd w=4u l=3.06u b=0
xc2b A1 QP cap_cmim w=4.18u l=4.18u
xr2c A3 IN VSS rppd w=4u l=3.06u b=0
xc2c A2 IN cap_cmim w=4.18u l=4.18u
xr2d A4 QN VSS rppd w=4u l=3.06u b=0
xc2d A3 QN cap_cmim w=4.18u l=4.18u

* wire loads, the same on every node
xwa1 A1 VSS cparasitic c=3f
xwa2 A2 VSS cparasitic c=3f
xwa3 A3 VSS cparasitic c=3f
xwa4 A4 VSS cparasitic c=3f
xwip IP VSS cparasitic c=3f
xwqp QP VSS cparasitic c=3f
xwin IN VSS cparasitic c=3f
xwqn QN VSS cparasitic c=3f
.ends lo_ppf
