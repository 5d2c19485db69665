# Tests of benches/model/image_records.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches model image_records.tcl]

set temp_root [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temp_root image-records-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc near {expected actual tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

# An ngspice ASCII raw file of 1 ps steps over 5 ns: RF tones of 10 and 20 mV at 24.0 and
# 24.25 GHz across the pins, IF tones of 30 and 10 mV at 2.0 and 2.25 GHz on IFP, given names
proc write_raw {path names} {
    set pi [expr {acos(-1)}]
    set count 5001
    set channel [open $path w]
    puts $channel "Title: * two tones\nPlotname: Transient Analysis\nFlags: real"
    puts $channel "No. Variables: [expr {[llength $names] + 1}]\nNo. Points: $count\nVariables:"
    puts $channel "\t0\ttime\ttime"
    set k 0
    foreach name $names {
        puts $channel "\t[incr k]\t$name\tvoltage"
    }
    puts $channel "Values:"
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {$n * 1e-12}]
        set rf [expr {0.01 * cos(2 * $pi * 24.0e9 * $t) + 0.02 * cos(2 * $pi * 24.25e9 * $t)}]
        set if [expr {0.03 * cos(2 * $pi * 2.0e9 * $t) + 0.01 * cos(2 * $pi * 2.25e9 * $t)}]
        set values [dict create v(rfp) [expr {$rf / 2}] v(rfn) [expr {-$rf / 2}] v(ifp) $if v(ifn) 0.0]
        puts $channel " $n\t[format %.15e $t]"
        foreach name $names {
            puts $channel "\t[format %.15e [dict get $values $name]]"
        }
        puts $channel ""
    }
    close $channel
}

set image_records::window 4e-9

test gains-1.1 {each tone's IF over its RF at the pins, in dB} -body {
    set path [file join $scratch tones.raw]
    write_raw $path {v(rfp) v(rfn) v(ifp) v(ifn)}
    lassign [image_records::gains $path {24.0e9 24.25e9}] low high
    list [near [expr {20 * log10(3.0)}] $low 0.01] [near [expr {20 * log10(0.5)}] $high 0.01]
} -result {1 1}

test gains-1.2 {an image below the LO reads its IF as well} -body {
    lassign [image_records::gains [file join $scratch tones.raw] {24.0e9}] gain
    set image_records::lo 26.25e9
    lassign [image_records::gains [file join $scratch tones.raw] {24.0e9}] image
    set image_records::lo 22e9
    list [near [expr {20 * log10(3.0)}] $gain 0.01] [near [expr {20 * log10(1.0)}] $image 0.01]
} -result {1 1}

test gains-2.1 {a record without the IF's minus side} -body {
    set path [file join $scratch short.raw]
    write_raw $path {v(rfp) v(rfn) v(ifp)}
    image_records::gains $path {24.0e9}
} -returnCodes error -match glob -result {*v(ifn)*}

test gains-2.2 {a missing record} -body {
    image_records::gains [file join $scratch none.raw] {24.0e9}
} -returnCodes error -match glob -result {*}

test deck-1.1 {one source a tone in series across the 100 ohm source} -body {
    set text [image_records::deck h.spice c.spice {23.9e9 24.0e9 24.1e9}]
    list [regexp -all -line {^vtone\d} $text] \
        [regexp -line {^vtone1 rfs_p rfs_1 dc 0 sin\(0 \{tone_emf\} 2.39e\+10\)$} $text] \
        [regexp -line {^vtone3 rfs_2 rfs_n } $text] [regexp -line {^\.tran 5e-13 5.5e-09 1.35e-09 5e-13$} $text]
} -result {3 1 1 1}

file delete -force $scratch
cleanupTests
