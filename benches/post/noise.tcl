# DSB noise figure estimate from the noise bench's conversion transient and steered .noise

# The last 2 ns of the transient are four IF periods and a whole number of RF periods.
if {[catch {
    source [file join [file dirname [info script]] measure.tcl]

    # conversion gain from the source EMF and from the RF pins
    set data [measure::read_raw [measure::run_file noise_tran.raw]]
    set columns [dict get $data columns]
    set time [dict get $columns time]
    set t1 [lindex $time end]
    set t0 [expr {$t1 - 2e-9}]

    set emf_wave [measure::difference $columns v(rfs_p) v(rfs_n)]
    set pin_wave [measure::difference $columns v(rfp) v(rfn)]
    set if_wave [measure::difference $columns v(ifp) v(ifn)]
    set emf [lindex [measure::fourier $time $emf_wave 24e9 1 $t0 $t1] 0]
    set pins [lindex [measure::fourier $time $pin_wave 24e9 1 $t0 $t1] 0]
    set if [lindex [measure::fourier $time $if_wave 2e9 1 $t0 $t1] 0]
    if {$emf <= 0 || $pins <= 0} {
        error "no RF tone in the window"
    }
    set conversion [expr {$if / $emf}]

    # Refuse a gain under -60 dB, because a window without the IF tone still leaves a
    # residue, which would pass for a noise figure near 280 dB.
    if {$conversion < 1e-3} {
        set level [expr {20 * log10(max($conversion, 1e-300))}]
        error [format "no IF tone in the window (%.3g dB from the EMF)" $level]
    }

    # steered output noise and its input-referred density at 2 GHz
    set spectrum [dict get [measure::read_raw [measure::run_file noise_spectrum.raw]] columns]
    foreach name {frequency onoise_spectrum inoise_spectrum} {
        if {![dict exists $spectrum $name]} {
            error "noise record has no vector $name"
        }
        if {[llength [dict get $spectrum $name]] != 1} {
            error "noise record holds [llength [dict get $spectrum $name]] points, not one"
        }
    }
    if {abs([dict get $spectrum frequency] - 2e9) > 1.0} {
        error "noise record is at [dict get $spectrum frequency] Hz, not 2 GHz"
    }
    set output_noise [dict get $spectrum onoise_spectrum]
    set input_noise [dict get $spectrum inoise_spectrum]
    if {$input_noise <= 0} {
        error "input-referred noise is not positive: $input_noise"
    }
    set steered [expr {$output_noise / $input_noise}]

    set f_dsb [measure::noise_factor $output_noise $conversion 100.0 2]
    set f_steered [measure::noise_factor $output_noise $steered 100.0 1]

    set report [list \
        [format "nf_dsb_db = %.6g" [expr {10 * log10($f_dsb)}]] \
        [format "nf_steered_db = %.6g" [expr {10 * log10($f_steered)}]] \
        [format "gc_emf_db = %.6g" [expr {20 * log10($conversion)}]] \
        [format "gc_pin_db = %.6g" [expr {20 * log10($if / $pins)}]] \
        [format "gain_ratio_db = %.6g" [expr {20 * log10($steered / $conversion)}]] \
        [format "switching_factor = %.6g" [expr {($steered / $conversion) ** 2 / 2}]] \
        "  nf_dsb_db is an estimate from the steered output noise, referred to the conversion" \
        "  gain from the EMF measured in this run. The mixer's own noise while switching is taken" \
        "  as its steered noise (white noise folding as in the steered case). The quad's noise" \
        "  during the LO edges is left out, so the estimate is optimistic. Ideal switching gives" \
        "  a gain ratio of 3.92 dB and a factor of pi^2/8."]
} message]} {
    puts stderr "noise: $message"
    exit 1
}

puts [join $report \n]
