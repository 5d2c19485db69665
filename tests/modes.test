# Tests of benches/model/modes_fit.tcl and of the deck handling in benches/model/modes.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches post measure.tcl]
source [file join $root benches model modes.tcl]

set temp_root [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temp_root modes-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc near {expected actual tolerance} {
    expr {abs($actual - $expected) <= $tolerance * max(abs($expected), 1e-300)}
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the three stages of the IF filter as drawn, 60 ohm a phase of source and 1 mS with 100 fF of load
set stages {{200 468e-15} {300 250e-15} {400 153e-15}}
proc load_at {f} {
    list 1e-3 [expr {2 * acos(-1) * $f * 100e-15}]
}

# model card

test read_card-1.1 {parameters of a fitted card} -body {
    set path [file join $scratch card.spice]
    write_file $path "* card\n.model mixer_fit asapeak_mixer\n+ rf_r=97.5\n+ a_lo=1.16\n.subckt mixer A B\n.ends\n"
    modes::read_card $path
} -result {rf_r 97.5 a_lo 1.16}

test read_card-2.1 {missing file} -body {
    modes::read_card [file join $scratch no_such.spice]
} -returnCodes error -match glob -result {model card not found*}

test read_card-2.2 {a garbled value} -body {
    set path [file join $scratch garbled.spice]
    write_file $path ".model mixer_fit asapeak_mixer\n+ rf_r=9x7\n"
    modes::read_card $path
} -returnCodes error -match glob -result {parameter rf_r of * is not a number: '9x7'}

test read_card-2.3 {no card at all} -body {
    set path [file join $scratch empty.spice]
    write_file $path "* nothing\n"
    modes::read_card $path
} -returnCodes error -match glob -result {no parameters*}

# LO error

test lo_error-1.1 {Q leads by 90 plus the error, slopes against the single mixer's} -body {
    set error [modes::lo_error {phase_err_deg -1.5} {i 0.052 q 0.048 single 0.05}]
    list [dict get $error i lo_phase] [near 1.04 [dict get $error i lo_scale] 1e-12] \
        [dict get $error q lo_phase] [near 0.96 [dict get $error q lo_scale] 1e-12]
} -result {0.0 1 88.5 1}

test lo_error-2.1 {a missing slope} -body {
    modes::lo_error {phase_err_deg 1} {i 0.052 single 0.05}
} -returnCodes error -result {no zero-crossing slope at the q quad}

test lo_error-2.2 {a garbled phase} -body {
    modes::lo_error {phase_err_deg nan?} {i 0.052 q 0.048 single 0.05}
} -returnCodes error -match glob -result {*phase_err_deg is not a number*}

test lo_error-2.3 {a dead quad} -body {
    modes::lo_error {phase_err_deg 1} {i 0.052 q 0 single 0.05}
} -returnCodes error -match glob -result {*q quad's slope is not a positive number*}

test lo_error-2.4 {a sequence reversed is no quadrature} -body {
    modes::lo_error {phase_err_deg 179} {i 0.052 q 0.048 single 0.05}
} -returnCodes error -match glob -result {*no quadrature}

test lo_error-2.5 {no phase at all} -body {
    modes::lo_error {swing_i_v 0.3} {i 0.052 q 0.048 single 0.05}
} -returnCodes error -result {lo_quadrature gave no phase_err_deg}

# zero-crossing slope: a sine of 0.3 V at 22 GHz crosses at w A, about 0.0415 V/ps, and a wave
# clipped at half its peak crosses as steeply

proc sampled {amplitude clip step periods} {
    set times {}
    set values {}
    set count [expr {int($periods / 22e9 / $step)}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * $step}]
        lappend times $t
        set value [expr {$amplitude * sin(2 * acos(-1) * 22e9 * $t + 0.3)}]
        lappend values [expr {max(-$clip, min($clip, $value))}]
    }
    list $times $values
}

test crossing_slope-1.1 {a sine crosses at w A} -body {
    lassign [sampled 0.3 1.0 0.2e-12 4] times values
    near [expr {2 * acos(-1) * 22e9 * 0.3}] [modes::crossing_slope $times $values 0 [expr {4 / 22e9}]] 1e-3
} -result 1

test crossing_slope-1.2 {clipping at half the peak leaves the slope} -body {
    lassign [sampled 0.3 0.15 0.2e-12 4] times values
    near [expr {2 * acos(-1) * 22e9 * 0.3}] [modes::crossing_slope $times $values 0 [expr {4 / 22e9}]] 1e-3
} -result 1

test crossing_slope-1.3 {only the crossings in the window count} -body {
    lassign [sampled 0.3 1.0 0.2e-12 4] times values
    set values [lmap t $times v $values {expr {$t > 2 / 22e9 ? 2 * $v : $v}}]
    near [expr {2 * acos(-1) * 22e9 * 0.6}] \
        [modes::crossing_slope $times $values [expr {2.05 / 22e9}] [expr {4 / 22e9}]] 1e-3
} -result 1

test crossing_slope-2.1 {no crossing in the window} -body {
    modes::crossing_slope {0 1 2 3} {1 2 3 4} 0 3
} -returnCodes error -match glob -result {0 zero crossings*}

test crossing_slope-2.2 {a garbled sample} -body {
    modes::crossing_slope {0 1 2 3} {1 -1 x 1} 0 3
} -returnCodes error -match glob -result {non-numeric sample*}

test crossing_slope-2.3 {times and values of different length} -body {
    modes::crossing_slope {0 1 2} {1 -1} 0 3
} -returnCodes error -match glob -result {times and values differ*}

# polyphase filter

test ppf_response-1.1 {one stage, open and ideally driven: passed sqrt 2 and rejected null at its pole} -body {
    set f [expr {1.0 / (2 * acos(-1) * 100 * 1e-12)}]
    lassign [modes::ppf_response {{100 1e-12}} 0 {0 0} $f 1] pr pi
    lassign [modes::ppf_response {{100 1e-12}} 0 {0 0} $f -1] rr ri
    list [near 1.0 $pr 1e-9] [near -1.0 $pi 1e-9] [expr {hypot($rr, $ri) < 1e-9}]
} -result {1 1 1}

test ppf_response-1.2 {three stages against an ngspice .ac of the same ideal network at 2 GHz} -body {
    lassign [modes::ppf_response $stages 60 [load_at 2e9] 2e9 1] pr pi
    lassign [modes::ppf_response $stages 60 [load_at 2e9] 2e9 -1] rr ri
    list [near -0.435775 $pr 1e-5] [near -0.265140 $pi 1e-5] \
        [near 1.364046e-4 $rr 1e-5] [near 8.299302e-5 $ri 1e-5]
} -result {1 1 1 1}

test ppf_response-2.1 {a sequence that is neither} -body {
    modes::ppf_response $stages 60 {0 0} 2e9 2
} -returnCodes error -match glob -result {sequence must be 1 or -1*}

test ppf_nulls-1.1 {dips of a magnitude} -body {
    modes::ppf_nulls {1 2 3 4 5 6 7} {5 3 4 2 1 6 7}
} -result {2 5}

test ppf_fit-1.1 {the stages of a synthetic filter back from its responses} -body {
    set freqs {}
    set passed {}
    set rejected {}
    set loads {}
    for {set k 0} {$k <= 25} {incr k} {
        set f [expr {1.2e9 + $k * 0.08e9}]
        lappend freqs $f
        lappend loads [load_at $f]
        lappend passed [modes::ppf_response $stages 60 [load_at $f] $f 1]
        lappend rejected [modes::ppf_response $stages 60 [load_at $f] $f -1]
    }
    lassign [modes::ppf_fit $freqs $passed $rejected 60 $loads] fitted worst
    set result [list [expr {$worst < 1e-6}]]
    foreach stage $fitted expected $stages {
        lappend result [near [lindex $expected 0] [lindex $stage 0] 1e-4] \
            [near [lindex $expected 1] [lindex $stage 1] 1e-4]
    }
    set result
} -result {1 1 1 1 1 1 1}

test ppf_fit-2.1 {responses short of the frequencies} -body {
    modes::ppf_fit {1e9 2e9 3e9 4e9} {{1 0} {1 0} {1 0}} {{1 0} {1 0} {1 0} {1 0}} 60 {{0 0} {0 0} {0 0} {0 0}}
} -returnCodes error -match glob -result {*do not match*}

test ppf_fit-2.2 {a garbled response} -body {
    modes::ppf_fit {1e9 2e9 3e9 4e9} {{1 0} {1 x} {1 0} {1 0}} {{1 0} {1 0} {1 0} {1 0}} 60 {{0 0} {0 0} {0 0} {0 0}}
} -returnCodes error -match glob -result {not a number*'x'}

test ppf_fit-2.3 {a rejected sequence without a null} -body {
    modes::ppf_fit {1e9 2e9 3e9 4e9} {{1 0} {1 0} {1 0} {1 0}} {{0.4 0} {0.3 0} {0.2 0} {0.1 0}} 60 {{0 0} {0 0} {0 0} {0 0}}
} -returnCodes error -match glob -result {*no null*}

# amplifier

# the input of if_amp as drawn: 150 fF into 1.3 kohm with 45 fF, and its load, 183 ohm with 60 fF
proc amp_freqs {} {
    set freqs {}
    for {set k 0} {$k < 19} {incr k} {
        lappend freqs [expr {1.8e9 + $k * 50e6}]
    }
    return $freqs
}

test coupled_admittance-1.1 {the MIM alone at a low frequency, the resistor at a high one} -body {
    lassign [modes::coupled_admittance 150e-15 1300 0 1e6] low_re low_im
    lassign [modes::coupled_admittance 150e-15 1300 0 1e13] high_re high_im
    list [near [expr {2 * acos(-1) * 1e6 * 150e-15}] $low_im 1e-5] [near [expr {1 / 1300.0}] $high_re 1e-4]
} -result {1 1}

test input_fit-1.1 {MIM, resistor and capacitance back from their admittance} -body {
    set admittances [lmap f [amp_freqs] {modes::coupled_admittance 150e-15 1300 45e-15 $f}]
    lassign [modes::input_fit [amp_freqs] $admittances] cc rb cb worst
    list [near 150e-15 $cc 1e-4] [near 1300 $rb 1e-4] [near 45e-15 $cb 1e-4] [expr {$worst < 1e-6}]
} -result {1 1 1 1}

test input_fit-2.1 {an inductive input} -body {
    modes::input_fit {1e9 2e9 3e9} {{1e-3 1e-3} {1e-3 -1e-3} {1e-3 1e-3}}
} -returnCodes error -match glob -result {*no lossy capacitance*}

test input_fit-2.2 {a garbled admittance} -body {
    modes::input_fit {1e9 2e9 3e9} {{1e-3 1e-3} {1e-3 1e-3x} {1e-3 1e-3}}
} -returnCodes error -match glob -result {not a number*}

test input_fit-2.3 {too few points} -body {
    modes::input_fit {1e9 2e9} {{1e-3 1e-3} {1e-3 1e-3}}
} -returnCodes error -match glob -result {*three or more*}

proc shunt {r c f} {
    modes::Divide {1.0 0.0} [list [expr {1.0 / $r}] [expr {2 * acos(-1) * $f * $c}]]
}

test shunt_fit-1.1 {R and C back from their impedance} -body {
    lassign [modes::shunt_fit [amp_freqs] [lmap f [amp_freqs] {shunt 183 60e-15 $f}]] r c worst
    list [near 183 $r 1e-9] [near 60e-15 $c 1e-9] [expr {$worst < 1e-9}]
} -result {1 1 1}

test shunt_fit-2.1 {a negative resistance} -body {
    modes::shunt_fit {1e9 2e9} {{-100 0} {-100 0}}
} -returnCodes error -match glob -result {*no resistance*}

test shunt_fit-2.2 {a garbled impedance} -body {
    modes::shunt_fit {1e9 2e9} {{100 0} {100}}
} -returnCodes error -match glob -result {an impedance is not*}

test amp_gm-1.1 {the pair's transconductance from the gain, input network and load} -body {
    set gains {}
    foreach f [amp_freqs] {
        set w [expr {2 * acos(-1) * $f}]
        set base [modes::Divide {1300 0} [list 1 [expr {$w * 1300 * 45e-15}]]]
        set transfer [modes::Divide $base [modes::Add $base [list 0 [expr {-1 / ($w * 150e-15)}]]]]
        lappend gains [modes::Multiply {0.012 0} [modes::Multiply $transfer [shunt 183 60e-15 $f]]]
    }
    lassign [modes::amp_gm [amp_freqs] $gains 150e-15 1300 45e-15 183 60e-15] gm spread
    list [near 0.012 $gm 1e-9] [expr {$spread < 1e-9}]
} -result {1 1}

test amp_gm-1.2 {a gain twice as large reads twice the transconductance} -body {
    set one [lindex [modes::amp_gm {2e9} {{1 0}} 150e-15 1300 45e-15 183 60e-15] 0]
    set two [lindex [modes::amp_gm {2e9} {{2 0}} 150e-15 1300 45e-15 183 60e-15] 0]
    near [expr {2 * $one}] $two 1e-12
} -result 1

test amp_gm-2.1 {no gain} -body {
    modes::amp_gm {2e9} {{0 0}} 150e-15 1300 45e-15 183 60e-15
} -returnCodes error -result {the amplifier shows no gain}

# decks and figures

test with_cells-1.1 {the first cell include becomes the lines, the others go} -body {
    modes::with_cells "* title\n.include ../cells/core.sp\n.include ../cells/bias.sp\nv1 a 0 1" {{.include h} {.include n}}
} -result "* title\n.include h\n.include n\nv1 a 0 1"

test with_cells-2.1 {a deck without a cell} -body {
    modes::with_cells "* title\nv1 a 0 1" {{.include h}}
} -returnCodes error -result {the deck includes no cell}

test early_start-1.1 {the saved record starts earlier, the rest of the line stays} -body {
    modes::early_start "* t\n.tran 1p 5.5n 1.4n 2p\n.end" 0.1e-9
} -result "* t\n.tran 1p 5.5n 1.3e-09 2p\n.end"

test early_start-2.1 {a deck without a start} -body {
    modes::early_start "* t\n.tran 1p 5.5n\n.end" 0.1e-9
} -returnCodes error -match glob -result {the deck holds 0 .tran lines*}

test seconds-1.1 {SPICE times} -body {
    list [near 1.5e-9 [modes::seconds 1.5n] 1e-12] [modes::seconds 2e-9] [near 2e-12 [modes::seconds 2ps] 1e-12]
} -result {1 2e-9 1}

test seconds-2.1 {not a time} -body {
    modes::seconds 2x
} -returnCodes error -result {not a time: '2x'}

test ppf_subckt-1.1 {each output takes R from its phase and C from the next} -body {
    set lines [split [modes::ppf_subckt f {{200 4.68e-13} {300 2.5e-13}}] \n]
    list [lindex $lines 1] [lindex $lines 2] [lindex $lines 8] [lindex $lines 15] [lindex $lines 16] [lindex $lines end]
} -result {{r1_0 IP S1_1 200} {c1_0 QP S1_1 4.68e-13} {c1_3 IP S1_4 4.68e-13} {r2_3 S1_4 OQN 300} {c2_3 S1_1 OQN 2.5e-13} {.ends f}}

test complex_column-1.1 {pairs of real and imaginary columns} -body {
    modes::complex_column {frequency {1 2} real(g) {0.5 0.6} imag(g) {-1 -2}} g
} -result {{0.5 -1} {0.6 -2}}

test complex_column-2.1 {a missing column} -body {
    modes::complex_column {frequency {1 2} real(g) {0.5 0.6}} g
} -returnCodes error -result {the table has no column imag(g)}

test worst-1.1 {the largest magnitude keeps its sign, in both orders} -body {
    list [modes::worst {0.2 -0.7 0.5}] [modes::worst {0.5 -0.7 0.2}] [modes::worst {-0.2 0.7}]
} -result {-0.7 -0.7 0.7}

file delete -force $scratch
cleanupTests
