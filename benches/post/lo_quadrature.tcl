# LO quadrature, swing and base level at the quad bases of the quadrature path and the single mixer

# The deck holds the LO at -6 dBm until period 8, at -9 dBm until period 16 and at -3 dBm until
# period 24. Each level is read over the last three periods of its span, once the coupling
# capacitors of the drivers have settled.
namespace eval lo_quadrature {}

proc lo_quadrature::figures {data} {
    set columns [dict get $data columns]
    foreach name {time v(vdd) v(qbip) v(qbin) v(qbqp) v(qbqn) v(qbsp) v(qbsn)} {
        if {![dict exists $columns $name]} {
            error "raw file has no vector $name"
        }
    }
    set time [dict get $columns time]
    set f_lo 22e9
    set period [expr {1.0 / $f_lo}]
    set vdd [lindex [dict get $columns v(vdd)] 0]

    set bases {i {v(qbip) v(qbin)} q {v(qbqp) v(qbqn)} single {v(qbsp) v(qbsn)}}
    set windows {6 {5 8} 9 {13 16} 3 {21 24}}
    set tones [dict create]
    dict for {level span} $windows {
        lassign $span first last
        set t0 [expr {$first * $period}]
        set t1 [expr {$last * $period}]
        dict for {quad pins} $bases {
            lassign $pins plus minus
            set tone [measure::fourier $time [measure::difference $columns $plus $minus] \
                $f_lo 1 $t0 $t1]
            if {[lindex $tone 0] <= 0} {
                error "no LO tone at the $quad quad bases at -$level dBm"
            }
            set mean_plus [lindex [measure::fourier $time [dict get $columns $plus] $f_lo 0 $t0 $t1] 0]
            set mean_minus [lindex [measure::fourier $time [dict get $columns $minus] $f_lo 0 $t0 $t1] 0]
            dict set tones $level $quad [list {*}$tone [expr {$vdd - ($mean_plus + $mean_minus) / 2}]]
        }
    }

    # Q leads I by 90 deg plus the phase error
    set errors [dict create]
    foreach level {6 9 3} {
        set i [lrange [dict get $tones $level i] 0 1]
        set q [lrange [dict get $tones $level q] 0 1]
        dict set errors $level [lindex [measure::quadrature $i $q 90] 1]
    }

    lassign [dict get $tones 6 i] swing_i - dlo_i
    lassign [dict get $tones 6 q] swing_q - dlo_q
    lassign [dict get $tones 6 single] swing_single - dlo_single
    set swing_i_9 [lindex [dict get $tones 9 i] 0]
    set swing_i_3 [lindex [dict get $tones 3 i] 0]

    return [list \
        [format "phase_err_deg = %.6g" [dict get $errors 6]] \
        [format "iq_ratio_db = %.6g" [expr {20 * log10($swing_i / $swing_q)}]] \
        [format "swing_i_v = %.6g" $swing_i] \
        [format "swing_q_v = %.6g" $swing_q] \
        [format "swing_single_v = %.6g" $swing_single] \
        [format "swing_ratio = %.6g" [expr {min($swing_i, $swing_q) / $swing_single}]] \
        [format "dlo_i_v = %.6g" $dlo_i] \
        [format "dlo_q_v = %.6g" $dlo_q] \
        [format "dlo_single_v = %.6g" $dlo_single] \
        [format "swing_i_9_v = %.6g" $swing_i_9] \
        [format "swing_i_3_v = %.6g" $swing_i_3] \
        [format "swing_change_db = %.6g" [expr {20 * log10($swing_i_3 / $swing_i_9)}]] \
        [format "phase_err_9_deg = %.6g" [dict get $errors 9]] \
        [format "phase_err_3_deg = %.6g" [dict get $errors 3]]]
}

# The lo_phase bench holds only the -6 dBm level of the two quadrature paths, so only the phase
# error and the two swings are read, over the same periods.
proc lo_quadrature::phase {data} {
    set columns [dict get $data columns]
    foreach name {time v(qbip) v(qbin) v(qbqp) v(qbqn)} {
        if {![dict exists $columns $name]} {
            error "raw file has no vector $name"
        }
    }
    set time [dict get $columns time]
    set f_lo 22e9
    set t0 [expr {5 / $f_lo}]
    set t1 [expr {8 / $f_lo}]
    foreach quad {i q} {
        set tone($quad) [measure::fourier $time \
            [measure::difference $columns v(qb${quad}p) v(qb${quad}n)] $f_lo 1 $t0 $t1]
        if {[lindex $tone($quad) 0] <= 0} {
            error "no LO tone at the $quad quad bases"
        }
    }
    return [list \
        [format "phase_err_deg = %.6g" [lindex [measure::quadrature $tone(i) $tone(q) 90] 1]] \
        [format "swing_i_v = %.6g" [lindex $tone(i) 0]] \
        [format "swing_q_v = %.6g" [lindex $tone(q) 0]]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        source [file join [file dirname [info script]] measure.tcl]
        if {$argv ni {{} phase}} {
            error "the only argument is 'phase', for the lo_phase bench: '$argv'"
        }
        set data [measure::read_raw [measure::run_file lo_quadrature.raw]]
        set report [expr {$argv eq "phase" ? [lo_quadrature::phase $data] : [lo_quadrature::figures $data]}]
    } message]} {
        puts stderr "lo_quadrature: $message"
        exit 1
    }
    puts [join $report \n]
}
