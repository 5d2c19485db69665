# Tests of the readings in benches/model/records.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches model records.tcl]

# one pole at 5 GHz over a grid of 20 points a decade
proc pole_response {corner_hz gain_db} {
    set freqs {}
    set gains {}
    for {set k 0} {$k <= 50} {incr k} {
        set f [expr {1e8 * pow(10, $k / 20.0)}]
        lappend freqs $f
        lappend gains [expr {$gain_db - 10 * log10(1 + ($f / $corner_hz) ** 2)}]
    }
    list $freqs $gains
}

test bandwidth-1.1 {a single pole at 5 GHz, between grid points} -body {
    lassign [pole_response 5e9 11.0] freqs gains
    lassign [records::bandwidth $freqs $gains] bw peaking
    list [expr {abs($bw - 5.0) < 0.05}] [expr {abs($peaking) < 1e-9}]
} -result {1 1}

test bandwidth-1.2 {twice the pole frequency, twice the bandwidth} -body {
    lassign [pole_response 10e9 11.0] freqs gains
    expr {abs([lindex [records::bandwidth $freqs $gains] 0] - 10.0) < 0.1}
} -result 1

test bandwidth-1.3 {a peak of 1 dB before the fall} -body {
    lassign [pole_response 5e9 11.0] freqs gains
    lset gains 20 [expr {[lindex $gains 0] + 1.0}]
    expr {abs([lindex [records::bandwidth $freqs $gains] 1] - 1.0) < 1e-9}
} -result 1

test bandwidth-2.1 {a response that never falls 3 dB} -body {
    records::bandwidth {1e8 1e9 1e10} {11 10.5 9}
} -returnCodes error -result {the response never falls 3 dB}

test compression_point-1.1 {the gain falls 1 dB between -10 and -8 dBm} -body {
    records::compression_point {{-24 7.0} {-12 6.9} {-10 6.5} {-8 5.5}}
} -result -9.0

test compression_point-1.2 {a gain that never falls 1 dB} -body {
    records::compression_point {{-24 7.0} {-12 6.9} {0 6.2}}
} -result {}

test compression_point-1.3 {a rise before the fall does not count as the start} -body {
    expr {abs([records::compression_point {{-24 7.0} {-20 7.4} {-16 6.5} {-12 5.0}}] + 14.6667) < 1e-3}
} -result 1

cleanupTests
