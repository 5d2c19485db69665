# Follower input capacitance over the IF node budget

**Seen:** dev_follower and blk_ef_out (tt, schematic). The planned follower (npn13G2, Nx = 10,
3 mA) gave the budgeted gain of 0.79 but added 27 to 28 fF to the IF node, against about 25 fF.

**Cause:** the base-collector and bootstrapped base-emitter capacitances scale with Nx, and the
gain into 50 ohm needs a low RE, which also scales with Nx.

**Fix:** Nx = 8 at 3.5 mA. The higher current makes up the lost gain (0.795) with 22 fF at the
input, for 1 mA more supply current. Power at tt is 47.6 mW against 52 mW
(`signoff run signoff/mixer.toml` at commit bd57214).
