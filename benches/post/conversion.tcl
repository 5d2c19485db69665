# Conversion gain and supply power from the conversion bench's record

# The last 2 ns of the record are four IF periods and a whole number of RF and LO periods.
if {[catch {
    source [file join [file dirname [info script]] measure.tcl]

    set vdd $::env(SIGNOFF_VDD)
    set data [measure::read_raw [measure::run_file conversion.raw]]
    set columns [dict get $data columns]
    set time [dict get $columns time]

    set rf [measure::difference $columns v(rfp) v(rfn)]
    set if [measure::difference $columns v(ifp) v(ifn)]
    set t1 [lindex $time end]
    set t0 [expr {$t1 - 2e-9}]

    set rf_amplitude [lindex [measure::fourier $time $rf 24e9 1 $t0 $t1] 0]
    set if_amplitude [lindex [measure::fourier $time $if 2e9 1 $t0 $t1] 0]
    set supply [lindex [measure::fourier $time [dict get $columns i(vvdd)] 2e9 0 $t0 $t1] 0]

    if {$rf_amplitude <= 0 || $if_amplitude <= 0} {
        error "no RF or IF tone in the window"
    }
    set report [list \
        [format "gain_db = %.6g" [expr {20 * log10($if_amplitude / $rf_amplitude)}]] \
        [format "power_mw = %.6g" [expr {-$supply * $vdd * 1e3}]] \
        [format "supply_ma = %.6g" [expr {-$supply * 1e3}]] \
        [format "rf_pin_mv = %.6g" [expr {$rf_amplitude * 1e3}]] \
        [format "if_out_mv = %.6g" [expr {$if_amplitude * 1e3}]]]
} message]} {
    puts stderr "conversion: $message"
    exit 1
}

puts [join $report \n]
