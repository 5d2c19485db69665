# Tests of benches/post/twotone.tcl and of the comparison in benches/model/iip3.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches model iip3.tcl]

set temp_root [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temp_root twotone-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc near {expected actual tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

# peak EMF of a 100 ohm differential source of P dBm available
proc emf_of {dbm} {
    expr {sqrt(800e-3 * pow(10, $dbm / 10.0))}
}

# An ASCII raw record of v(ifm) and v(emf) over 20 ns each picosecond: IF tones of the given
# amplitudes at 2.000 and 2.050 GHz, products at 1.950 and 2.100 GHz
proc write_record {path dbm tone_a tone_b im3_low im3_high} {
    set pi [expr {acos(-1)}]
    set emf [emf_of $dbm]
    set count 20001
    set channel [open $path w]
    puts $channel "Title: * two-tone record\nPlotname: Transient Analysis\nFlags: real"
    puts $channel "No. Variables: 3\nNo. Points: $count\nVariables:"
    puts $channel "\t0\ttime\ttime\n\t1\tv(ifm)\tvoltage\n\t2\tv(emf)\tvoltage\nValues:"
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {3e-9 + $k * 1e-12}]
        set v [expr {$tone_a * cos(2 * $pi * 2.000e9 * $t) + $tone_b * sin(2 * $pi * 2.050e9 * $t + 0.4)
            + $im3_low * cos(2 * $pi * 1.950e9 * $t + 1.0) - $im3_high * cos(2 * $pi * 2.100e9 * $t)}]
        puts $channel [format " %d\t%.15e\n\t%.15e\n\t%.15e\n" $k $t $v $emf]
    }
    close $channel
    return $path
}

test source_dbm-1.1 {0 dBm from a 100 ohm source is an EMF of 0.894 V; twice the EMF is 6 dB more} -body {
    list [near 0.0 [twotone::source_dbm [emf_of 0]] 1e-9] \
        [near 6.0206 [twotone::source_dbm [expr {2 * [emf_of 0]}]] 1e-4]
} -result {1 1}

test source_dbm-2.1 {a zero EMF} -body {
    twotone::source_dbm 0.0
} -returnCodes error -match glob -result {source EMF must be a positive number*}

test record-1.1 {level, the smaller tone, the larger product and IIP3 of one record} -body {
    # IM3 70 dB under the smaller tone at -35 dBm: IIP3 = -35 + 35 = 0 dBm
    set path [write_record [file join $scratch one.raw] -35 0.02 0.0199 1e-6 [expr {0.0199 * 10 ** (-70 / 20.0)}]]
    lassign [twotone::record $path] level fundamental im3 iip3
    list [near -35 $level 1e-9] [near 0.0199 $fundamental 1e-6] [near 0.0 $iip3 0.01]
} -result {1 1 1}

test record-1.2 {the products swapped in frequency give the same worst case} -body {
    set path [write_record [file join $scratch swapped.raw] -35 0.0199 0.02 6.29e-6 1e-6]
    near 0.0 [lindex [twotone::record $path] 3] 0.01
} -result 1

# a third-order part: IM3 rises about 30 dB for the tones' 10 dB
test figures-1.1 {two levels 10 dB apart with a 3:1 slope; the lower IIP3 is the figure} -body {
    set low [write_record [file join $scratch low.raw] -35 0.02 0.02 [expr {0.02 * 10 ** (-76 / 20.0)}] 1e-7]
    set high [write_record [file join $scratch high.raw] -25 0.0632 0.0632 [expr {0.0632 * 10 ** (-56.4 / 20.0)}] 1e-7]
    set figures [twotone::figures $low $high]
    list [near 2.96 [dict get $figures im3_slope] 0.01] [near 3.0 [dict get $figures iip3_low_dbm] 0.01] \
        [near 3.2 [dict get $figures iip3_high_dbm] 0.01] [near 3.0 [dict get $figures iip3_dbm] 0.01]
} -result {1 1 1 1}

test figures-2.1 {a product that rises 2 dB a dB fails} -body {
    set low [write_record [file join $scratch low.raw] -35 0.02 0.02 [expr {0.02 * 10 ** (-76 / 20.0)}] 1e-7]
    set high [write_record [file join $scratch high.raw] -25 0.0632 0.0632 [expr {0.0632 * 10 ** (-66 / 20.0)}] 1e-7]
    twotone::figures $low $high
} -returnCodes error -match glob -result {IM3 rises 2.00 dB a dB*}

test figures-2.2 {records in the wrong order are not 10 dB apart} -body {
    set low [write_record [file join $scratch low.raw] -35 0.02 0.02 1e-6 1e-7]
    set high [write_record [file join $scratch high.raw] -25 0.0632 0.0632 3e-5 1e-7]
    twotone::figures $high $low
} -returnCodes error -match glob -result {the levels are -25.00 and -35.00 dBm*}

test figures-2.3 {a missing record} -body {
    set low [write_record [file join $scratch low.raw] -35 0.02 0.02 1e-6 1e-7]
    twotone::figures $low [file join $scratch no_such.raw]
} -returnCodes error -match glob -result {raw file not found*}

test record-2.1 {a record cut short} -body {
    set path [write_record [file join $scratch cut.raw] -35 0.02 0.02 1e-6 1e-7]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
    close $channel
    twotone::record $path
} -returnCodes error -match glob -result {raw file truncated*}

# the comparison

test compare-1.1 {the model 0.8 dB above or below is within 1 dB, 1.2 dB is not} -body {
    list [iip3::compare {iip3_dbm 2.8} {iip3_dbm 3.6}] [iip3::compare {iip3_dbm 3.6} {iip3_dbm 2.8}] \
        [lindex [iip3::compare {iip3_dbm 2.8} {iip3_dbm 4.0}] 1] [lindex [iip3::compare {iip3_dbm 4.0} {iip3_dbm 2.8}] 1]
} -match regexp -result {^\{0\.8\d* 1\} \{-0\.8\d* 1\} 0 0$}

test figures_log-2.1 {a post log without its IIP3} -body {
    set path [file join $scratch post.log]
    set channel [open $path w]
    puts $channel "im3_slope = 3.01\nlow_dbm = -35\nhigh_dbm = -25"
    close $channel
    iip3::figures $path
} -returnCodes error -match glob -result {no iip3_dbm in*}

test figures_log-2.2 {a garbled figure in a post log} -body {
    set path [file join $scratch post.log]
    set channel [open $path w]
    puts $channel "iip3_dbm = 2.7x"
    close $channel
    iip3::figures $path
} -returnCodes error -match glob -result {iip3_dbm is not a number*}

file delete -force $scratch
cleanupTests
