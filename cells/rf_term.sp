* RF input termination: 100 ohm differential to a centre tap held by a MIM
.subckt rf_term RFP RFN VCM_RF VSS

xrtp RFP VCM_RF VSS rppd w=4u l=0.5u b=0                $ 50 ohm, 100 ohm differential
xrtn RFN VCM_RF VSS rppd w=4u l=0.5u b=0
xccm VCM_RF VSS cap_cmim w=12u l=12u                    $ 210 fF holds the centre tap

* feed from the pins to the core, not drawn
xcwp RFP VSS cparasitic c=5f
xcwn RFN VSS cparasitic c=5f
.ends rf_term
