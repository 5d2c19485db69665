# Input 1-dB compression point from the compression bench's stepped transient

# Each RF level is a plateau of v(amp), the differential source EMF. The last 0.5 ns of a
# plateau is one IF period, read after the level has settled.
# Arguments name the outputs as triples of a label and two nodes (i ifip ifin q ifqp ifqn);
# with none, the single mixer's IFP and IFN are read and the figures carry no label.
set outputs [expr {[llength $argv] ? $argv : {{} ifp ifn}}]

if {[catch {
    source [file join [file dirname [info script]] measure.tcl]

    if {[llength $outputs] % 3 != 0} {
        error "outputs must be triples of a label and two nodes: '$outputs'"
    }
    set data [measure::read_raw [measure::run_file compression.raw]]
    set columns [dict get $data columns]
    set time [dict get $columns time]
    set rf [measure::difference $columns v(rfp) v(rfn)]
    set steps [measure::plateaus $time [dict get $columns v(amp)] 0.8e-9]

    set report {}
    foreach {label plus minus} $outputs {
        set if [measure::difference $columns v($plus) v($minus)]
        set suffix [expr {$label eq "" ? "" : "_$label"}]
        set pins {}
        set gains {}
        foreach plateau $steps {
            lassign $plateau t_start t_end emf
            set t0 [expr {$t_end - 0.5e-9}]
            set rf_amplitude [lindex [measure::fourier $time $rf 24e9 1 $t0 $t_end] 0]
            set if_amplitude [lindex [measure::fourier $time $if 2e9 1 $t0 $t_end] 0]

            # available power of a 100 ohm differential source of peak EMF e is e^2 / 800
            lappend pins [expr {10 * log10($emf * $emf / 800.0 * 1e3)}]
            lappend gains [expr {20 * log10($if_amplitude / $rf_amplitude)}]
        }
        lappend report [format "ip1db%s_dbm = %.6g" $suffix [measure::p1db $pins $gains]] \
            [format "small_signal_gain%s_db = %.6g" $suffix [lindex $gains 0]]
        foreach pin $pins gain $gains {
            lappend report [format "  step %.2f dBm gain%s %.3f dB" $pin $suffix $gain]
        }
    }
} message]} {
    puts stderr "compression: $message"
    exit 1
}

puts [join $report \n]
