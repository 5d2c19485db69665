* IF emitter followers driven from the IF collector nodes into 100 ohm

vss vss 0 0
vdde vdde vss {vdd}
vddb vddb vss {vdd}
iref vddb iref 100u
xbias iref vtail vcm_rf vcm_lo vb_lo vb_ef vbp vddb vss bias

* 190 ohm IF collector nodes at VDD - 0.52 V, driven differentially
vsp sp vss dc {vdd-0.52} ac 0.5
vsn sn vss dc {vdd-0.52} ac 0.5 180
rsp sp inp 190
rsn sn inn 190

xdut inp inn ifp ifn vb_ef vdde vss ef_out
rload ifp ifn 100

.control
op
let i_vdd = -i(vdde) * 1e3
echo i_vdd_ma = $&i_vdd

* every node of the operating point, for the stress scan
set filetype=ascii
write blk_ef_out.raw

ac dec 100 1e7 2e11
let gain = mag(v(ifp) - v(ifn))
let yin = (v(sp) - v(inp)) / 190 / v(inp)
let cin = imag(yin) / (2 * pi * frequency) * 1e15
meas ac a_ef find gain at=2e9
meas ac cin_ff find cin at=2e9
let target = gain[0] / sqrt(2)
set target_text = "$&target"
meas ac f3db when gain=$target_text fall=1
let bw = f3db / 1e9
echo bw_ghz = $&bw
.endc
.end
