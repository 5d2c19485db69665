# Tests of benches/post/lo_quadrature.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches post measure.tcl]
source [file join $root benches post lo_quadrature.tcl]

set temp_root [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temp_root lo-quadrature-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc within {expected actual} {
    if {[llength $expected] != 2 * [llength $actual]} {
        return 0
    }
    foreach {value tolerance} $expected got $actual {
        if {![string is double -strict $got] || abs($got - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch within within

# Synthetic record of the bench on a 1 ps grid, 1.10 ns long. Each quad's bases swing around
# their own level; the I amplitude steps with the LO level half a period after periods 8 and
# 16, and before period 3 every swing is doubled, which the windows must leave out.
#   quads   dict of quad -> {amplitude phase_deg level} at -6 dBm
#   steps   I amplitude at -9 and -3 dBm
proc record {quads steps {stop 1095} {skip {}}} {
    set omega [expr {2.0 * acos(-1.0) * 22e9}]
    set period [expr {1.0 / 22e9}]
    set degree [expr {acos(-1.0) / 180.0}]
    set pins {i {v(qbip) v(qbin)} q {v(qbqp) v(qbqn)} single {v(qbsp) v(qbsn)}}
    set names {time v(vdd) v(qbip) v(qbin) v(qbqp) v(qbqn) v(qbsp) v(qbsn)}
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    for {set point 0} {$point <= $stop} {incr point} {
        set t [expr {$point * 1e-12}]
        set periods [expr {$t / $period}]
        dict lappend columns time $t
        dict lappend columns v(vdd) 2.5
        dict for {quad nets} $pins {
            lassign [dict get $quads $quad] amplitude phase level
            if {$quad eq "i" && $periods >= 8.5} {
                set amplitude [lindex $steps [expr {$periods >= 16.5}]]
            }
            if {$periods < 3} {
                set amplitude [expr {2 * $amplitude}]
            }
            set half [expr {$amplitude / 2 * cos($omega * $t + $phase * $degree)}]
            lassign $nets plus minus
            dict lappend columns $plus [expr {$level + $half}]
            dict lappend columns $minus [expr {$level - $half}]
        }
    }
    foreach name $skip {
        dict unset columns $name
    }
    dict create names [dict keys $columns] columns $columns
}

proc figure {report name} {
    foreach line $report {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    error "no figure $name"
}

set nominal {i {0.34 10 1.61} q {0.33 101.5 1.62} single {0.345 -40 1.63}}

test figures-1.1 {phase, swings, levels and the step over the LO levels} -body {
    set report [lo_quadrature::figures [record $nominal {0.32 0.36}]]
    lmap name {phase_err_deg iq_ratio_db swing_i_v swing_q_v swing_single_v swing_ratio
        dlo_i_v dlo_q_v dlo_single_v swing_i_9_v swing_i_3_v swing_change_db} {
        figure $report $name
    }
} -match within -result [list 1.5 2e-3 [expr {20 * log10(0.34 / 0.33)}] 1e-3 \
    0.34 3e-5 0.33 3e-5 0.345 3e-5 [expr {0.33 / 0.345}] 1e-4 \
    0.89 1e-6 0.88 1e-6 0.87 1e-6 0.32 3e-5 0.36 3e-5 [expr {20 * log10(0.36 / 0.32)}] 1e-3]

test figures-1.2 {Q lagging its quadrature gives a negative error} -body {
    figure [lo_quadrature::figures [record {i {0.34 10 1.61} q {0.33 98 1.62} single {0.345 0 1.63}} \
        {0.34 0.34}]] phase_err_deg
} -match within -result {-2.0 2e-3}

test figures-1.3 {a reversed sequence reads 180 deg off} -body {
    expr {abs([figure [lo_quadrature::figures [record \
        {i {0.34 10 1.61} q {0.33 -80 1.62} single {0.345 0 1.63}} {0.34 0.34}]] phase_err_deg])}
} -match within -result {180.0 2e-3}

test figures-1.4 {the ratio takes the smaller swing, I smaller} -body {
    figure [lo_quadrature::figures [record {i {0.30 10 1.61} q {0.33 100 1.62} single {0.345 0 1.63}} \
        {0.30 0.30}]] swing_ratio
} -match within -result [list [expr {0.30 / 0.345}] 1e-4]

test figures-1.5 {the ratio takes the smaller swing, Q smaller} -body {
    figure [lo_quadrature::figures [record {i {0.34 10 1.61} q {0.31 100 1.62} single {0.345 0 1.63}} \
        {0.34 0.34}]] swing_ratio
} -match within -result [list [expr {0.31 / 0.345}] 1e-4]

test figures-2.1 {a record without the single mixer's bases} -body {
    lo_quadrature::figures [record $nominal {0.32 0.36} 1095 v(qbsn)]
} -returnCodes error -result {raw file has no vector v(qbsn)}

test figures-2.2 {a record that stops before the -3 dBm window ends} -body {
    lo_quadrature::figures [record $nominal {0.32 0.36} 1060]
} -returnCodes error -match glob -result {window * outside the data*}

test figures-2.3 {a quad with no LO at its bases} -body {
    lo_quadrature::figures [record {i {0.34 10 1.61} q {0.0 100 1.62} single {0.345 0 1.63}} \
        {0.34 0.34}]
} -returnCodes error -result {no LO tone at the q quad bases at -6 dBm}

# the -6 dBm level alone, as the lo_phase bench records it; the doubled swings before period 3
# must stay out of the window
test phase-1.1 {phase error and both swings of the short record} -body {
    set report [lo_quadrature::phase [record $nominal {0.34 0.34} 400 {v(qbsp) v(qbsn)}]]
    lmap name {phase_err_deg swing_i_v swing_q_v} {figure $report $name}
} -match within -result {1.5 2e-3 0.34 3e-5 0.33 3e-5}

test phase-1.2 {Q lagging its quadrature gives a negative error} -body {
    figure [lo_quadrature::phase [record {i {0.34 10 1.61} q {0.33 98 1.62} single {0.345 0 1.63}} \
        {0.34 0.34} 400]] phase_err_deg
} -match within -result {-2.0 2e-3}

test phase-2.1 {a record without the Q bases} -body {
    lo_quadrature::phase [record $nominal {0.34 0.34} 400 v(qbqn)]
} -returnCodes error -result {raw file has no vector v(qbqn)}

test phase-2.2 {a record that stops before period 8} -body {
    lo_quadrature::phase [record $nominal {0.34 0.34} 350]
} -returnCodes error -match glob -result {window * outside the data*}

# the script itself on a run folder, as the sign-off tool calls it
proc run_post {folder} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set status 0
    try {
        set output [exec [info nameofexecutable] \
            [file join $::root benches post lo_quadrature.tcl] 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
    list $status $output
}

test script-1.1 {a garbled raw file prints no figure} -body {
    set folder [file join $scratch garbled]
    file mkdir $folder
    set channel [open [file join $folder lo_quadrature.raw] w]
    puts $channel "Title: * lo_quadrature\nPlotname: Transient Analysis\nFlags: real"
    puts $channel "No. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t1\tv(qbip)\tvoltage"
    puts $channel "Values:\n 0\t0.0\n\tabc"
    close $channel
    run_post $folder
} -match glob -result {1 {lo_quadrature: non-numeric value 'abc'*}}

test script-1.2 {a run folder without the record prints no figure} -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    run_post $folder
} -match glob -result {1 {lo_quadrature: raw file not found*}}

test script-1.3 {an argument other than phase} -body {
    set folder [file join $scratch other_argument]
    file mkdir $folder
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] [file join $::root benches post lo_quadrature.tcl] swing 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    list $status $output
} -match glob -result {1 {lo_quadrature: the only argument is 'phase'*}}

file delete -force $scratch
cleanupTests
