# Input 1-dB compression point from the compression bench's stepped transient

# Each RF level is a plateau of v(amp), the differential source EMF. The last 1 ns of a
# plateau is two IF periods, read after the level has settled.
if {[catch {
    source [file join [file dirname [info script]] measure.tcl]

    set data [measure::read_raw [measure::run_file compression.raw]]
    set columns [dict get $data columns]
    set time [dict get $columns time]
    set rf [measure::difference $columns v(rfp) v(rfn)]
    set if [measure::difference $columns v(ifp) v(ifn)]

    set pins {}
    set gains {}
    foreach plateau [measure::plateaus $time [dict get $columns v(amp)] 1.2e-9] {
        lassign $plateau t_start t_end emf
        set t0 [expr {$t_end - 1e-9}]
        set rf_amplitude [lindex [measure::fourier $time $rf 24e9 1 $t0 $t_end] 0]
        set if_amplitude [lindex [measure::fourier $time $if 2e9 1 $t0 $t_end] 0]

        # available power of a 100 ohm differential source of peak EMF e is e^2 / 800
        lappend pins [expr {10 * log10($emf * $emf / 800.0 * 1e3)}]
        lappend gains [expr {20 * log10($if_amplitude / $rf_amplitude)}]
    }
    set report [list [format "ip1db_dbm = %.6g" [measure::p1db $pins $gains]] \
        [format "small_signal_gain_db = %.6g" [lindex $gains 0]]]
    foreach pin $pins gain $gains {
        lappend report [format "  step %.2f dBm gain %.3f dB" $pin $gain]
    }
} message]} {
    puts stderr "compression: $message"
    exit 1
}

puts [join $report \n]
