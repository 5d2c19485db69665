* Peaking coil model: Q, inductance and series resistance seen from the load end

* VDD end grounded, as in the mixer
xcoil 0 b 0 lpeak
ib 0 b dc 0 ac 1

.control
ac lin 1 6e9 6e9
let z = v(b)
let q_6ghz = imag(z) / real(z)
let l_6ghz_nh = imag(z) / (2*pi*6e9) * 1e9
let r_6ghz_ohm = real(z)
echo q_6ghz = $&q_6ghz
echo l_6ghz_nh = $&l_6ghz_nh
echo r_6ghz_ohm = $&r_6ghz_ohm
ac lin 1 1e6 1e6
let r_dc_ohm = real(v(b))
echo r_dc_ohm = $&r_dc_ohm
ac dec 20 1e9 200e9
let z_imag = imag(v(b))
meas ac srf_hz when z_imag=0 fall=1
let srf_ghz_out = srf_hz / 1e9
echo srf_ghz = $&srf_ghz_out
.endc
.end
