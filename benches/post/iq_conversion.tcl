# Gain of each path, I/Q balance and supply power from the iq_conversion bench's record

# The Q quad's LO leads the I quad's by 90 degrees, so with RF above LO the Q output lags the I
# output by 90 degrees at the IF. A path swapped or an LO phase reversed reads as about 180
# degrees of phase error.
set q_lead_expected -90

# The last 1 ns of the record is two IF periods and a whole number of RF and LO periods.
if {[catch {
    source [file join [file dirname [info script]] measure.tcl]

    set vdd $::env(SIGNOFF_VDD)
    set data [measure::read_raw [measure::run_file iq_conversion.raw]]
    set columns [dict get $data columns]
    set time [dict get $columns time]
    set t1 [lindex $time end]
    set t0 [expr {$t1 - 1e-9}]

    set rf [measure::difference $columns v(rfp) v(rfn)]
    set rf_amplitude [lindex [measure::fourier $time $rf 24e9 1 $t0 $t1] 0]
    if {$rf_amplitude <= 0} {
        error "no RF tone in the window"
    }
    foreach path {i q} {
        set if [measure::difference $columns v(if${path}p) v(if${path}n)]
        set phasor($path) [measure::fourier $time $if 2e9 1 $t0 $t1]
        set gain($path) [expr {20 * log10([lindex $phasor($path) 0] / $rf_amplitude)}]
    }
    lassign [measure::quadrature $phasor(i) $phasor(q) $q_lead_expected] imbalance phase_error lead
    set supply [lindex [measure::fourier $time [dict get $columns i(vvdd)] 2e9 0 $t0 $t1] 0]

    set report [list \
        [format "gain_i_db = %.6g" $gain(i)] \
        [format "gain_q_db = %.6g" $gain(q)] \
        [format "imbalance_db = %.6g" [expr {abs($imbalance)}]] \
        [format "i_over_q_db = %.6g" $imbalance] \
        [format "phase_error_deg = %.6g" $phase_error] \
        [format "q_lead_deg = %.6g" $lead] \
        [format "power_mw = %.6g" [expr {-$supply * $vdd * 1e3}]] \
        [format "supply_ma = %.6g" [expr {-$supply * 1e3}]] \
        [format "rf_pin_mv = %.6g" [expr {$rf_amplitude * 1e3}]]]
} message]} {
    puts stderr "iq_conversion: $message"
    exit 1
}

puts [join $report \n]
