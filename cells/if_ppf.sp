* IF polyphase filter, three RC stages over 2.0 to 2.25 GHz
.subckt if_ppf IP QP IN QN OIP OQP OIN OQN VSS

* Every output takes R from its own phase and C from the next one (IP, QP, IN, QN in turn), which
* passes Q lagging I and nulls Q leading I at each stage's pole. The poles at 1.7, 2.12 and
* 2.6 GHz keep the image about 60 dB down from 1.6 to 2.8 GHz, the band at RC -20% and +20%.
* The resistance doubles from stage to stage, so each loads the one before it less and the
* passed sequence loses 2 dB rather than 2.7. The first stage keeps the followers' signal
* current small.

* first stage, 200 ohm and 468 fF, pole at 1.7 GHz
xr1a IP A1 VSS rppd w=4u l=2.81u b=0
xr1b QP A2 VSS rppd w=4u l=2.81u b=0
xr1c IN A3 VSS rppd w=4u l=2.81u b=0
xr1d QN A4 VSS rppd w=4u l=2.81u b=0
xc1a QP A1 cap_cmim w=17.61u l=17.61u
xc1b IN A2 cap_cmim w=17.61u l=17.61u
xc1c QN A3 cap_cmim w=17.61u l=17.61u
xc1d IP A4 cap_cmim w=17.61u l=17.61u

* second stage, 400 ohm and 188 fF, pole at 2.12 GHz
xr2a A1 B1 VSS rppd w=4u l=5.89u b=0
xr2b A2 B2 VSS rppd w=4u l=5.89u b=0
xr2c A3 B3 VSS rppd w=4u l=5.89u b=0
xr2d A4 B4 VSS rppd w=4u l=5.89u b=0
xc2a A2 B1 cap_cmim w=11.13u l=11.13u
xc2b A3 B2 cap_cmim w=11.13u l=11.13u
xc2c A4 B3 cap_cmim w=11.13u l=11.13u
xc2d A1 B4 cap_cmim w=11.13u l=11.13u

* third stage, 800 ohm and 77 fF, pole at 2.6 GHz
xr3a B1 OIP VSS rppd w=2u l=5.90u b=0
xr3b B2 OQP VSS rppd w=2u l=5.90u b=0
xr3c B3 OIN VSS rppd w=2u l=5.90u b=0
xr3d B4 OQN VSS rppd w=2u l=5.90u b=0
xc3a B2 OIP cap_cmim w=7.09u l=7.09u
xc3b B3 OQP cap_cmim w=7.09u l=7.09u
xc3c B4 OIN cap_cmim w=7.09u l=7.09u
xc3d B1 OQN cap_cmim w=7.09u l=7.09u

* wire loads, the same on every node
xwa1 A1 VSS cparasitic c=3f
xwa2 A2 VSS cparasitic c=3f
xwa3 A3 VSS cparasitic c=3f
xwa4 A4 VSS cparasitic c=3f
xwb1 B1 VSS cparasitic c=3f
xwb2 B2 VSS cparasitic c=3f
xwb3 B3 VSS cparasitic c=3f
xwb4 B4 VSS cparasitic c=3f
xwip OIP VSS cparasitic c=3f
xwqp OQP VSS cparasitic c=3f
xwin OIN VSS cparasitic c=3f
xwqn OQN VSS cparasitic c=3f
.ends if_ppf
