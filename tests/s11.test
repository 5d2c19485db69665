# Tests of the S11 measurement in benches/s11.sp, run on stand-in loads of known impedance

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases s11]

set temp_root [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temp_root s11-test-[pid]]
file delete -force $scratch
file mkdir [file join $scratch home]

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The bench with its mixer replaced by a stand-in; returns each echoed figure and its value, or
# the error of a run that printed none
proc s11_of {name standin} {
    set deck [read_file [file join $::root benches s11.sp]]
    set include [file join $::cases $standin]
    set count [regsub -line {^\.include\s+\S*cells/mixer\.sp\s*$} $deck ".param vdd=2.5\n.include $include" deck]
    if {$count != 1} {
        error "benches/s11.sp does not include cells/mixer.sp once"
    }
    set folder [file join $::scratch $name]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $deck
    close $channel

    set saved_home $::env(HOME)
    set ::env(HOME) [file join $::scratch home]
    catch {exec sh -c {cd "$1" && ngspice -b run.sp > run.log 2>&1} sh $folder}
    set ::env(HOME) $saved_home

    set figures {}
    foreach line [split [read_file [file join $folder run.log]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            lappend figures $figure $value
        }
    }
    if {[llength $figures] == 0} {
        error "no figure in [file join $folder run.log]"
    }
    return $figures
}

proc near {figures name expected tolerance} {
    set value [dict get $figures $name]
    expr {abs($value - $expected) <= $tolerance}
}

# 50 ohm and 200 ohm both reflect a third of the wave, with opposite signs
test s11-1.1 {50 ohm: -9.54 dB and a real input of 50 ohm} -body {
    set figures [s11_of load_50 load_50.sp]
    list [near $figures s11_24g00_db -9.542 0.01] [near $figures s11_db -9.542 0.01] \
        [near $figures zin_24g00_re_ohm 50 0.05] [near $figures zin_24g00_im_ohm 0 0.05]
} -result {1 1 1 1}

test s11-1.2 {200 ohm: the same -9.54 dB, told apart by the input resistance} -body {
    set figures [s11_of load_200 load_200.sp]
    list [near $figures s11_db -9.542 0.01] [near $figures zin_24g00_re_ohm 200 0.2]
} -result {1 1}

# 100 ohm with 66.3 fF is 50 - j50 ohm at 24 GHz; the worse band edge is 24.25 GHz
test s11-1.3 {100 ohm and 66.3 fF: each band edge, and the worse of the two} -body {
    set figures [s11_of load_rc load_rc.sp]
    set result {}
    foreach {name frequency} {s11_24g00_db 24e9 s11_24g25_db 24.25e9} {
        set b [expr {2 * acos(-1) * $frequency * 66.3e-15}]
        set g 0.01
        # Z = 1 / (g + jb), gamma = (Z - 100) / (Z + 100) = (1 - 100 y) / (1 + 100 y)
        set re_num [expr {1 - 100 * $g}]
        set im_num [expr {-100 * $b}]
        set re_den [expr {1 + 100 * $g}]
        set im_den [expr {100 * $b}]
        set expected [expr {10 * log10(($re_num ** 2 + $im_num ** 2) / ($re_den ** 2 + $im_den ** 2))}]
        lappend result [near $figures $name $expected 0.01]
    }
    lappend result [expr {[dict get $figures s11_db] == [dict get $figures s11_24g25_db]}]
    lappend result [near $figures zin_24g00_im_ohm -50 0.2]
} -result {1 1 1 1}

test s11-2.1 {no mixer to measure: the run prints no figure} -body {
    s11_of empty empty.sp
} -returnCodes error -match glob -result {no figure in *}

file delete -force $scratch
cleanupTests
