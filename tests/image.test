# Tests of the image_rejection post on synthetic records

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

set temp_root [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temp_root image-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# Writes a record from 1.4 to 5.5 ns on a 1 ps grid. Each RF tone is {GHz mV} at the pins and
# each IF tone {GHz mV phase_deg} at the output, differential; the supply draws 40 mA.
proc record {path rf_tones if_tones {vectors {v(rfp) v(rfn) v(ifp) v(ifn) i(vvdd)}}} {
    set pi [expr {acos(-1.0)}]
    set channel [open $path w]
    puts $channel "Title: * synthetic record\nPlotname: Transient Analysis\nFlags: real"
    puts $channel "No. Variables: [expr {[llength $vectors] + 1}]\nNo. Points: 4101\nVariables:"
    puts $channel "\t0\ttime\ttime"
    set index 0
    foreach vector $vectors {
        puts $channel "\t[incr index]\t$vector\tvoltage"
    }
    puts $channel "Values:"
    for {set point 0} {$point <= 4100} {incr point} {
        set t [expr {(1400 + $point) * 1e-12}]
        set rf 0.0
        foreach tone $rf_tones {
            lassign $tone ghz mv
            set rf [expr {$rf + 1e-3 * $mv * sin(2 * $pi * $ghz * 1e9 * $t)}]
        }
        # 22 GHz leakage on the output, which the window must reject
        set if [expr {0.01 * cos(2 * $pi * 22e9 * $t)}]
        foreach tone $if_tones {
            lassign $tone ghz mv phase
            set if [expr {$if + 1e-3 * $mv * cos(2 * $pi * $ghz * 1e9 * $t + $phase * $pi / 180)}]
        }
        set values [dict create v(rfp) [expr {0.8 + $rf / 2}] v(rfn) [expr {0.8 - $rf / 2}] \
            v(ifp) [expr {1.2 + $if / 2}] v(ifn) [expr {1.2 - $if / 2}] i(vvdd) -40e-3]
        puts $channel " $point\t[format %.15e $t]"
        foreach vector $vectors {
            puts $channel "\t[format %.15e [dict get $values $vector]]"
        }
        puts $channel ""
    }
    close $channel
}

# Runs the post on a folder; returns its status, its stderr, and a dict of its figures
proc run_post {folder} {
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 2.5
    set status 0
    try {
        exec [info nameofexecutable] [file join $::root benches post image_rejection.tcl] \
            > [file join $folder post.out] 2> [file join $folder post.err]
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        set ::env(SIGNOFF_DIR) $saved
    }
    set figures {}
    foreach name {out err} {
        set channel [open [file join $folder post.$name]]
        set text($name) [string trim [read $channel]]
        close $channel
    }
    foreach line [split $text(out) \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    list $status $text(err) $figures
}

proc folder {name} {
    set path [file join $::scratch $name]
    file mkdir $path
    return $path
}

# Figures of a finished run, rounded to 0.01, in the order given
proc rounded {result names} {
    lassign $result status message figures
    if {$status != 0} {
        return "status $status: $message"
    }
    lmap name $names {format %.2f [dict get $figures $name]}
}

set names {gain_24000_db gain_24250_db irr_24000_db irr_24250_db gain_min_db irr_min_db power_mw}

# Low edge: pins 10 mV at 24.0 and 19.75 GHz, IF 20 mV at 2.0 GHz (gain 6.02 dB) and 0.2 mV at
# 2.25 GHz (-33.98 dB). High edge: pins 10 mV at 24.25 and 5 mV at 20.0 GHz, IF 18 mV at 2.25
# (5.11 dB) and 0.05 mV at 2.0 GHz (-40.00 dB). Rejections 46.02 and 39.08 dB.
test image-1.1 {gains and rejections of known records, the lower rejection at the upper edge} -body {
    set path [folder known]
    record [file join $path image_low.raw] {{24.0 10} {19.75 10}} {{2.0 20 30} {2.25 0.2 -60}}
    record [file join $path image_high.raw] {{24.25 10} {20.0 5}} {{2.25 18 10} {2.0 0.05 80}}
    rounded [run_post $path] $names
} -result {6.02 5.11 46.02 39.08 5.11 39.08 100.00}

test image-1.2 {the worst of each pair taken when it lies at the lower edge} -body {
    set path [folder lower]
    record [file join $path image_low.raw] {{24.0 10} {19.75 10}} {{2.0 12 0} {2.25 0.01 0}}
    record [file join $path image_high.raw] {{24.25 10} {20.0 10}} {{2.25 25 0} {2.0 0.3 0}}
    rounded [run_post $path] {gain_min_db irr_24000_db irr_24250_db irr_min_db}
} -result {1.58 32.04 67.96 32.04}

test image-1.3 {an image that passes while the wanted tone cancels reads as a negative rejection} -body {
    set path [folder reversed]
    record [file join $path image_low.raw] {{24.0 10} {19.75 10}} {{2.0 0.2 0} {2.25 20 0}}
    record [file join $path image_high.raw] {{24.25 10} {20.0 10}} {{2.25 0.2 0} {2.0 20 0}}
    rounded [run_post $path] {irr_24000_db irr_24250_db irr_min_db}
} -result {-40.00 -40.00 -40.00}

test image-2.1 {the second record missing} -body {
    set path [folder one_record]
    record [file join $path image_low.raw] {{24.0 10} {19.75 10}} {{2.0 20 0} {2.25 0.2 0}}
    lrange [run_post $path] 0 1
} -match glob -result {1 {image_rejection: *image_high.raw*}}

test image-2.2 {a record without the IF output} -body {
    set path [folder no_output]
    record [file join $path image_low.raw] {{24.0 10} {19.75 10}} {{2.0 20 0}} {v(rfp) v(rfn) v(ifp) i(vvdd)}
    record [file join $path image_high.raw] {{24.25 10} {20.0 10}} {{2.25 20 0}}
    lrange [run_post $path] 0 1
} -result {1 {image_rejection: no vector v(ifn) in the record}}

test image-2.3 {a garbled record} -body {
    set path [folder garbled]
    file copy [file join $root tests cases garbled.raw] [file join $path image_low.raw]
    record [file join $path image_high.raw] {{24.25 10} {20.0 10}} {{2.25 20 0}}
    lindex [run_post $path] 0
} -result 1

test image-2.4 {no RF tone at the pins} -body {
    set path [folder no_rf]
    record [file join $path image_low.raw] {{24.0 10}} {{2.0 20 0} {2.25 0.2 0}}
    record [file join $path image_high.raw] {{24.25 10} {20.0 10}} {{2.25 20 0} {2.0 0.2 0}}
    lrange [run_post $path] 0 1
} -match glob -result {1 {image_rejection: *19.75 GHz*}}

file delete -force $scratch
cleanupTests
