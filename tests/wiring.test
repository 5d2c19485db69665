# Tests of benches/post/wiring.tcl, the reader of wiring capacitance in an extracted netlist

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases wiring]
set script [file join $root benches post wiring.tcl]
source $script

proc near {expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= 1e-9 * (1 + abs($expected))}
}
customMatch near near

proc run_script {args} {
    set saved [array get ::env]
    unset -nocomplain ::env(SIGNOFF_NETLIST)
    try {
        return [exec tclsh $::script {*}$args 2>@1]
    } finally {
        array set ::env $saved
    }
}

set known [wiring::read_netlist [file join $cases known.spice] core]

# known answers, in fF; CP and CN differ, so a swapped pair shows
test wiring-1.1 {CP: coupling to CN and its own ground capacitor} -body {
    wiring::net_capacitance $known CP
} -match near -result 4.0
test wiring-1.2 {CN: the shared coupling counts on both plates} -body {
    wiring::net_capacitance $known CN
} -match near -result 5.5
test wiring-1.3 {DP: attofarads, a capacitor with both plates on the net adds nothing} -body {
    wiring::net_capacitance $known DP
} -match near -result 1.0
test wiring-1.4 {DN: c= form, continuation lines, net names in any case} -body {
    wiring::net_capacitance $known dn
} -match near -result 2.0
test wiring-1.5 {a factor of two in every value shows} -body {
    set doubled {}
    foreach capacitor [dict get $known capacitors] {
        lassign $capacitor a b farads
        lappend doubled [list $a $b [expr {2 * $farads}]]
    }
    wiring::net_capacitance [dict replace $known capacitors $doubled] CP
} -match near -result 8.0
test wiring-1.6 {the other subcircuit is left out} -body {
    wiring::net_capacitance $known VSS
} -match near -result 8.5

# values
test wiring-2.1 {scale suffixes} -body {
    set ratios {}
    foreach {text expected} {2.5f 2.5e-15 1p 1e-12 3e-15 3e-15 4meg 4e6 7A 7e-18} {
        lappend ratios [format %.9f [expr {[wiring::value $text] / $expected}]]
    }
    set ratios
} -result {1.000000000 1.000000000 1.000000000 1.000000000 1.000000000}
test wiring-2.2 {a word is no value} -body {
    wiring::value twof
} -returnCodes error -result {unreadable capacitance 'twof'}

# inputs that must fail
test wiring-3.1 {missing net} -body {
    wiring::net_capacitance $known QBP
} -returnCodes error -result {net 'qbp' is not in the netlist}
test wiring-3.2 {missing file} -body {
    wiring::read_netlist [file join $cases absent.spice] core
} -returnCodes error -match glob -result {netlist not found: *absent.spice}
test wiring-3.3 {missing subcircuit} -body {
    wiring::read_netlist [file join $cases known.spice] mixer
} -returnCodes error -match glob -result {subcircuit 'mixer' not found in *}
test wiring-3.4 {garbled value} -body {
    wiring::read_netlist [file join $cases garbled.spice] core
} -returnCodes error -result {unreadable capacitance 'twof'}

# the script as the bench runs it
test wiring-4.1 {prints one figure a net, in fF} -body {
    run_script -netlist [file join $cases known.spice] CP DN
} -result "cp_ff = 4\ndn_ff = 2"
test wiring-4.2 {a netlist without capacitors fails} -body {
    run_script -netlist [file join $cases bare.spice] CP
} -returnCodes error -match glob -result {wiring: no capacitor in 'core' of *bare.spice*}
test wiring-4.3 {a missing net fails} -body {
    run_script -netlist [file join $cases known.spice] CP QBP
} -returnCodes error -match glob -result {wiring: net 'qbp' is not in the netlist*}
test wiring-4.4 {no netlist given and none in the environment} -body {
    run_script CP
} -returnCodes error -match glob -result {wiring: no netlist: give -netlist PATH or set SIGNOFF_NETLIST*}

cleanupTests
