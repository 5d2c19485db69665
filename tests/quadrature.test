# Tests of the quadrature measurement and of the iq_conversion and labelled compression posts

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches post measure.tcl]

set temp_root [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temp_root quadrature-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc within {expected actual} {
    if {[llength $expected] != 2 * [llength $actual]} {
        return 0
    }
    foreach {value tolerance} $expected got $actual {
        if {[string is double -strict $value]} {
            if {![string is double -strict $got] || abs($got - $value) > $tolerance} {
                return 0
            }
        } elseif {$got ne $value} {
            return 0
        }
    }
    return 1
}
customMatch within within

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Transient raw record on a 1 ps grid from first to last (in ps); signals is a dict of a vector
# name and an expression of t (s) and pi
proc record {path first last signals} {
    set names [linsert [dict keys $signals] 0 time]
    set text "Title: * synthetic record\nPlotname: Transient Analysis\nFlags: real\n"
    append text "No. Variables: [llength $names]\nNo. Points: [expr {$last - $first + 1}]\nVariables:\n"
    set index 0
    foreach name $names {
        append text "\t$index\t$name\t[expr {$name eq "time" ? "time" : "voltage"}]\n"
        incr index
    }
    append text "Values:\n"
    set pi [expr {acos(-1.0)}]
    for {set point $first} {$point <= $last} {incr point} {
        set t [expr {$point * 1e-12}]
        append text " [expr {$point - $first}]\t[format %.15e $t]\n"
        dict for {name script} $signals {
            append text "\t[format %.15e [expr $script]]\n"
        }
        append text \n
    }
    write_file $path $text
}

# Runs a post script on a run folder; returns status, stderr, then each figure and its value
proc run_post {folder script args} {
    set saved_dir [pwd]
    set saved_signoff [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 2.5
    cd $::root
    set status 0
    try {
        exec [info nameofexecutable] [file join benches post $script.tcl] {*}$args \
            > [file join $folder post.out] 2> [file join $folder post.err]
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $saved_dir
        set ::env(SIGNOFF_DIR) $saved_signoff
    }
    set figures {}
    foreach line [split [string trim [read_file [file join $folder post.out]]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend figures $name $value
        }
    }
    list $status [string trim [read_file [file join $folder post.err]]] {*}$figures
}

proc folder {name} {
    set path [file join $::scratch $name]
    file mkdir $path
    return $path
}

# quadrature

test quadrature-1.1 {I twice Q, Q leading by 88.5 degrees} -body {
    measure::quadrature {2.0 10.0} {1.0 98.5} 90
} -match within -result {6.0206 1e-4 -1.5 1e-9 88.5 1e-9}

test quadrature-1.2 {Q twice I, Q lagging, expected to lag} -body {
    measure::quadrature {1.0 -30.0} {2.0 -118.0} -90
} -match within -result {-6.0206 1e-4 2.0 1e-9 -88.0 1e-9}

test quadrature-1.3 {lead wrapped across 180 degrees} -body {
    measure::quadrature {1.0 170.0} {1.0 -101.0} 90
} -match within -result {0.0 1e-12 -1.0 1e-9 89.0 1e-9}

test quadrature-1.4 {Q lagging where it should lead reads as 180 degrees off} -body {
    lindex [measure::quadrature {1.0 0.0} {1.0 -90.0} 90] 1
} -result 180.0

test quadrature-2.1 {a phasor short of its phase} -body {
    measure::quadrature {1.0} {1.0 90.0} 90
} -returnCodes error -match glob -result {I phasor is not*}

test quadrature-2.2 {a garbled phase} -body {
    measure::quadrature {1.0 0.0} {1.0 9O.0} 90
} -returnCodes error -match glob -result {Q phasor holds a non-number*}

test quadrature-2.3 {no Q tone} -body {
    measure::quadrature {1.0 0.0} {0.0 90.0} 90
} -returnCodes error -match glob -result {Q amplitude is not positive*}

test quadrature-2.4 {an expected lead other than a quarter period} -body {
    measure::quadrature {1.0 0.0} {1.0 90.0} 45
} -returnCodes error -match glob -result {the expected lead must be*}

# iq_conversion post: RF pins 10 mV at 24 GHz, I 20 mV and Q 10 mV at 2 GHz, Q lagging by
# 91.5 degrees, 20 mA from the 2.5 V supply, with 22 GHz leakage the window must reject

proc iq_signals {{q_lead -91.5} {i_mv 20} {q_mv 10}} {
    set rf {sin(2 * $pi * 24e9 * $t)}
    set i "1e-3 * $i_mv * cos(2 * \$pi * 2e9 * \$t) + 0.03 * cos(2 * \$pi * 22e9 * \$t)"
    set q "1e-3 * $q_mv * cos(2 * \$pi * 2e9 * \$t + $q_lead * \$pi / 180)"
    dict create \
        v(rfp) "0.8 + 0.005 * $rf" v(rfn) "0.8 - 0.005 * $rf" \
        v(ifip) "1.2 + ($i) / 2" v(ifin) "1.2 - ($i) / 2" \
        v(ifqp) "1.2 + ($q) / 2" v(ifqn) "1.2 - ($q) / 2" \
        i(vvdd) -20e-3
}

test iq_conversion-1.1 {gains, balance and power of a known record} -body {
    set path [folder iq]
    record [file join $path iq_conversion.raw] 900 2000 [iq_signals]
    run_post $path iq_conversion
} -match within -result [list 0 0 {} {} \
    gain_i_db {} 6.0206 1e-3 gain_q_db {} 0.0 1e-3 imbalance_db {} 6.0206 1e-3 \
    i_over_q_db {} 6.0206 1e-3 phase_error_deg {} -1.5 1e-3 q_lead_deg {} -91.5 1e-3 \
    power_mw {} 50.0 1e-6 supply_ma {} 20.0 1e-6 rf_pin_mv {} 10.0 1e-3]

test iq_conversion-1.2 {Q larger than I, and Q leading where it should lag} -body {
    set path [folder iq_lead]
    record [file join $path iq_conversion.raw] 900 2000 [iq_signals 80.0 10 20]
    lrange [run_post $path iq_conversion] 4 15
} -match within -result [list \
    gain_q_db {} 6.0206 1e-3 imbalance_db {} 6.0206 1e-3 i_over_q_db {} -6.0206 1e-3 \
    phase_error_deg {} 170.0 1e-3 q_lead_deg {} 80.0 1e-3 power_mw {} 50.0 1e-6]

test iq_conversion-2.1 {a record without the Q output prints no figure} -body {
    set path [folder iq_no_q]
    record [file join $path iq_conversion.raw] 900 2000 [dict remove [iq_signals] v(ifqn)]
    run_post $path iq_conversion
} -result {1 {iq_conversion: no vector v(ifqn) in the record}}

test iq_conversion-2.2 {a record shorter than the window prints no figure} -body {
    set path [folder iq_short]
    record [file join $path iq_conversion.raw] 1100 2000 [iq_signals]
    run_post $path iq_conversion
} -match glob -result {1 {iq_conversion: window * outside the data*}}

test iq_conversion-2.3 {no record at all} -body {
    run_post [folder iq_none] iq_conversion
} -match glob -result {1 {iq_conversion: *iq_conversion.raw*}}

# compression post with labelled outputs: four 1.5 ns steps of EMF from -20 to -14 dBm
# available. I keeps a gain of 2 and then loses 0.5 and 1.5 dB, Q keeps 1 and loses 1.2 dB at
# the last step, so the I crossing lies halfway between -16 and -14 dBm and Q's 5/6 of the way.

# Value of a step list at time t, one step every 1.5 ns, the last one held
proc step_of {values t} {
    lindex $values [expr {min([llength $values] - 1, int($t / 1.5e-9))}]
}

proc steps_signals {} {
    set emf {}
    foreach dbm {-20 -18 -16 -14} {
        lappend emf [expr {sqrt(800 * 1e-3 * pow(10, $dbm / 10.0))}]
    }
    set gain_i [list 2.0 2.0 [expr {2.0 * pow(10, -0.5 / 20)}] [expr {2.0 * pow(10, -1.5 / 20)}]]
    set gain_q [list 1.0 1.0 1.0 [expr {pow(10, -1.2 / 20)}]]
    set rf "0.5 * \[step_of {$emf} \$t\] * sin(2 * \$pi * 24e9 * \$t)"
    set if_i "\[step_of {$gain_i} \$t\] * 0.5 * \[step_of {$emf} \$t\] * cos(2 * \$pi * 2e9 * \$t)"
    set if_q "\[step_of {$gain_q} \$t\] * 0.5 * \[step_of {$emf} \$t\] * sin(2 * \$pi * 2e9 * \$t)"
    dict create v(amp) "\[step_of {$emf} \$t\]" \
        v(rfp) "0.8 + ($rf) / 2" v(rfn) "0.8 - ($rf) / 2" \
        v(ifip) "1.2 + ($if_i) / 2" v(ifin) "1.2 - ($if_i) / 2" \
        v(ifqp) "1.2 + ($if_q) / 2" v(ifqn) "1.2 - ($if_q) / 2"
}

test compression-1.1 {each labelled output has its own P1dB} -body {
    set path [folder steps]
    record [file join $path compression.raw] 0 5999 [steps_signals]
    run_post $path compression i ifip ifin q ifqp ifqn
} -match within -result [list 0 0 {} {} \
    ip1db_i_dbm {} -15.0 1e-3 small_signal_gain_i_db {} 6.0206 1e-3 \
    ip1db_q_dbm {} -14.3333 1e-3 small_signal_gain_q_db {} 0.0 1e-3]

test compression-2.1 {outputs not given as triples} -body {
    set path [folder steps_pair]
    record [file join $path compression.raw] 0 5999 [steps_signals]
    run_post $path compression i ifip
} -match glob -result {1 {compression: outputs must be triples*}}

test compression-2.2 {a labelled output the record lacks} -body {
    set path [folder steps_lacking]
    record [file join $path compression.raw] 0 5999 [steps_signals]
    run_post $path compression i ifip ifin q ifxp ifxn
} -result {1 {compression: no vector v(ifxp) in the record}}

file delete -force $scratch
cleanupTests
