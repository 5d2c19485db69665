# I and Q follower sinks saturated at ss_cold

**Seen:** `signoff sim signoff/mixer_ir.toml blk_if_path --corner ss_cold` at commit 5079ec3
(schematic, core IF nodes modelled as VDD - 0.5 V behind 243 ohm). The ef_ppf sinks sit with
their bases 77 mV above their collectors at rest (vbc_dc_ef_ppf_sink_v) and 144 mV above at the
IF peaks of RF -18 dBm (vbc_ef_ppf_sink_v, 80 mV a side at the core nodes). At tt, ff_hot and
ss_hot the same sinks keep -87, -338 and -104 mV at the peaks. Every other HBT of the chain stays
at or below -26 mV at every corner.

**Cause:** a sink whose base is on VB_EF has V_BC = VB_EF - V_OUT whatever its size or
degeneration, and V_OUT is the core's IF node less one follower VBE. At 2.375 V and -20 C that
is 1.875 - 0.86 = 1.0 V against VB_EF = 1.07 V (VBE plus 0.2 V). The follower's own density
moves V_OUT by VT ln(area), so even four times the emitters gains only about 30 mV.

The same holds for ef_out wherever it follows a core node, as in the single and quadrature
mixers: the bench's reference ef_out, fed from VDD - 0.5 V like the core, reads V_BC = +84 mV
at rest at ss_cold (vbc_dc_ef_out_at_core_level_v). Those tops have no row on it. In the
image-reject chain ef_out follows if_amp instead, whose collectors are set 0.3 V under VDD to
keep its sinks at -26 mV.

**Fix:** NMOS sinks on VB_LO behind rppd, as lo_ef does for the same reason. A trial with three
units a side behind 300 ohm, run through the same bench at commit 5079ec3 (schematic), gave a
largest V_BC of -17 mV in the whole chain at ss_cold, 15.3 mA for the chain, and unchanged gain
and rejection. The cell now takes VB_LO in place of VB_EF, with two units a side behind 450 ohm
(about 1 mA a side, which keeps mixer_ir near 119 mW at typical against 125 mW; with three
units it drew 124.1 mW). The resistor keeps the sinks' VDS under 1.1 V at 2.625 V.
