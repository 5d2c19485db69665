# IF offset at the edge of its limit

**Seen:** `signoff run signoff/mixer.toml` on the first whole circuit, before it was first
committed (offset bench, 30 mismatch samples, tt, schematic), gave mean plus three sigma
of -39.2 mV against the 40 mV limit. Switching the mismatch of one block off at a time showed
the quad as the main source (about 35 mV of the three sigma).

**Cause:** a VBE offset between two quad switches moves the LO zero crossing, so the DC tail
current is split unevenly between CP and CN. With 4 mA a pair, 160 ohm of load and an LO of
0.17 V a side, 1 mV of quad offset gives about 2.4 mV at the IF. The kit draws one area
mismatch of 10% (one sigma) per npn13G2 instance, whatever its Nx, so a single Nx = 2 device
carries the full spread.

**Fix:** each quad switch is now two Nx = 1 units, which is also how a cross-coupled common
centroid quad is drawn. The emitter area and current density are unchanged. The offset is now
29.3 mV (mean plus three sigma, 30 samples, tt) in `signoff run signoff/mixer.toml` at commit
bd57214.
