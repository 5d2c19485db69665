# Quad collectors below their bases at -20 C

**Seen:** `signoff sim signoff/mixer.toml stress` on the first whole circuit, before it was first
committed (schematic, 2.375 V, -20 C, rated input), gave a
least quad VCB of -52 mV at tt, -68 mV at ss_cold and -34 mV at ff_hot. The quad_headroom row
failed at every corner.

**Cause:** D_LO was 0.775 V as planned, but the LO buffer swings 0.17 to 0.19 V a side at the
quad rather than the 0.15 V of the budget, and V_L was 0.52 V. The window also had no room for
mirror errors, which the second review of the plan pointed out: V_L is the difference of the
tail and bleed currents, so a 2% error in each moves it by about 20 mV.

**Fix:** a fifth bleed unit a side lowers V_L by 47 mV at the same R_L and gain. R_LO went from
121 to 110 ohm (swing 0.17 V a side), and R_CM now centres D_LO at 0.867 V in its measured
window (see the device notes). In `signoff run signoff/mixer.toml` at commit bd57214 the least VCB is 114 mV at ss_cold, and the
project row
quad_headroom_mismatch holds the mean less three sigma of 30 mismatch samples at 62 mV there.
The pair keeps 0.42 V of VDS against its 0.29 V VDSAT at ss_cold.
