* Model fit, the IF amplifier with ef_out on 100 ohm: input and dummy admittance, gain, output impedance
.include header.spice
.include cells.spice
.include ifpath.spice

vvdd vdd 0 {vdd}
iref vdd iref 100u
xbias iref vtail vcm_rf vcm_lo vb_lo vb_ef vbp vdd 0 bias

* inputs and dummy inputs at the filter's level, 1 V differential
vip inp 0 dc {v_f} ac 0.5
vin inn 0 dc {v_f} ac 0.5 180
vdp dqp 0 dc {v_f} ac 0.5
vdn dqn 0 dc {v_f} ac 0.5 180
xamp inp inn dqp dqn outp outn vb_lo vdd 0 if_amp
xef outp outn ifp ifn vb_ef vdd 0 ef_out
rif ifp ifn 100

* differential test current into the outputs, on for the second run only
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
op
let v_out = (v(outp) + v(outn)) / 2
let v_if = (v(ifp) + v(ifn)) / 2
echo level v_out = $&v_out
echo level v_if = $&v_if
ac lin 19 1.8e9 2.7e9
let y_in = -i(vip) / 0.5
let y_dummy = -i(vdp) / 0.5
let gain = v(outp) - v(outn)
wrdata ifamp_ac.dat real(y_in) imag(y_in) real(y_dummy) imag(y_dummy) real(gain) imag(gain)
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @iop[acmag] = 0.5
alter @ion[acmag] = 0.5
alter @ion[acphase] = 180
ac lin 19 1.8e9 2.7e9
let z_out = v(outp) - v(outn)
wrdata ifamp_z.dat real(z_out) imag(z_out)
.endc
.end
