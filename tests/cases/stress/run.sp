* Test input, not a model: stress bench over resistor stand-ins named after kit devices
.include cells.spice

* every net is a straight-line waveform, so extremes fall on 0, 1 and 2 ns
vdd vdd 0 pwl(0 2.7 1n 2.6 2n 2.4)
vqbp qbp 0 pwl(0 1.6 1n 1.9 2n 1.5)
vqbn qbn 0 pwl(0 1.6 1n 1.3 2n 1.85)
vrfp rfp 0 pwl(0 0.7 1n 0.9 2n 0.6)
vrfn rfn 0 pwl(0 0.7 1n 0.5 2n 0.8)
vcp cp 0 pwl(0 1.8 1n 1.7 2n 1.9)
vcn cn 0 pwl(0 1.8 1n 1.9 2n 1.6)
vdp dp 0 pwl(0 0.9 1n 0.8 2n 1.0)
vdn dn 0 pwl(0 0.9 1n 1.05 2n 0.75)
vtail tail 0 pwl(0 0.3 1n 0.35 2n 0.25)
xdut vdd rfp rfn qbp qbn cp cn dp dn tail out mixer

.control
set num_threads=1
set filetype=ascii
tran 0.1n 2n
write stress.raw
.endc
.end
