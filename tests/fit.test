# Tests of benches/model/fit.tcl and of the deck handling in benches/model/run.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases model]
source [file join $root benches post measure.tcl]
source [file join $root benches model fit.tcl]
source [file join $root benches model run.tcl]

set temp_root [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temp_root fit-test-[pid]]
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

# tables

test read_table-1.1 {a wrdata table by column name} -body {
    set table [fit::read_table [file join $cases pair_ac.dat]]
    list [dict keys $table] [dict get $table real(gm)] [dict get $table imag(yin)]
} -result {{frequency real(gm) imag(gm) real(yin) imag(yin)} 1.91100684e-02 5.89829022e-03}

test read_table-2.1 {missing file} -body {
    fit::read_table [file join $cases no_such.dat]
} -returnCodes error -match glob -result {table not found*}

test read_table-2.2 {a row short of a value} -body {
    fit::read_table [file join $cases short_row.dat]
} -returnCodes error -match glob -result {line 3 of * has 1 values for 2 columns}

test read_table-2.3 {a garbled number} -body {
    fit::read_table [file join $cases garbled.dat]
} -returnCodes error -match glob -result {line 2 of *: '1.0e-0x3' is not a number}

test read_table-2.4 {numbers where the names should be} -body {
    set path [file join $scratch headless.dat]
    write_file $path " 1.0 2.0\n 3.0 4.0\n"
    fit::read_table $path
} -returnCodes error -match glob -result {table has no header line*}

# linear algebra

test solve-1.1 {a 3 by 3 system that needs a row swap} -body {
    set x [fit::solve {{0 2 1} {1 1 1} {2 1 3}} {7 6 13}]
    list [near 1 [lindex $x 0] 1e-12] [near 2 [lindex $x 1] 1e-12] [near 3 [lindex $x 2] 1e-12]
} -result {1 1 1}

test solve-2.1 {a singular system fails} -body {
    fit::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -match glob -result {singular system*}

test least_squares-1.1 {a line through noisy points, columns of unequal scale} -body {
    # y = 3 + 2e6 x, with +-1e-3 alternating about it
    set rows {}
    set rhs {}
    for {set k 0} {$k < 10} {incr k} {
        set x [expr {$k * 1e-7}]
        lappend rows [list 1.0 $x]
        lappend rhs [expr {3 + 2e6 * $x + (($k % 2) ? 1e-3 : -1e-3)}]
    }
    lassign [fit::least_squares $rows $rhs] c m
    list [near 3 $c 1e-3] [near 2e6 $m 1e-3]
} -result {1 1}

test least_squares-2.1 {fewer rows than unknowns} -body {
    fit::least_squares {{1 2 3}} {1}
} -returnCodes error -match glob -result {1 rows cannot fix 3 unknowns}

# the path's third order

# fundamentals of y = a1 x + a3 x^3 + a5 x^5 at the given amplitudes
proc odd_fundamentals {amplitudes a1 a3 a5} {
    lmap a $amplitudes {expr {$a1 * $a + 0.75 * $a3 * $a ** 3 + 0.625 * $a5 * $a ** 5}}
}

set path_amplitudes {0.0134 0.0337 0.0533 0.0671 0.0845 0.1064 0.1340}

test odd_compression-1.1 {first and third order back from a sweep with a fifth-order top} -body {
    set fundamentals [odd_fundamentals $path_amplitudes 0.0377 -0.0710 0.5]
    lassign [fit::odd_compression $path_amplitudes $fundamentals] a1 a3
    list [near 0.0377 $a1 1e-9] [near -0.0710 $a3 1e-6]
} -result {1 1}

test odd_compression-1.2 {twice the third order gives twice a3; an expanding sweep keeps its sign} -body {
    lassign [fit::odd_compression $path_amplitudes [odd_fundamentals $path_amplitudes 0.0377 -0.1420 0]] a1 a3
    lassign [fit::odd_compression $path_amplitudes [odd_fundamentals $path_amplitudes 0.0377 0.0710 0]] b1 b3
    list [near -0.1420 $a3 1e-9] [near 0.0710 $b3 1e-9] [near 0.0377 $b1 1e-9]
} -result {1 1 1}

test odd_compression-2.1 {three levels leave nothing to spare} -body {
    set amplitudes {0.01 0.05 0.1}
    fit::odd_compression $amplitudes [odd_fundamentals $amplitudes 0.0377 -0.071 0]
} -returnCodes error -match glob -result {3 levels cannot fix*}

test odd_compression-2.2 {a garbled fundamental} -body {
    set fundamentals [odd_fundamentals $path_amplitudes 0.0377 -0.071 0]
    lset fundamentals 2 4.1e-3x
    fit::odd_compression $path_amplitudes $fundamentals
} -returnCodes error -match glob -result {non-numeric point*}

test odd_compression-2.3 {a missing output tone} -body {
    set fundamentals [odd_fundamentals $path_amplitudes 0.0377 -0.071 0]
    lset fundamentals 4 0.0
    fit::odd_compression $path_amplitudes $fundamentals
} -returnCodes error -match glob -result {amplitudes must be positive*}

# a stepped record: four levels of 1 ns, sampled each picosecond, the input at 24 GHz and the
# output at 2 GHz; the input itself compresses by 1% at the top, which must not move the fit
proc stepped_record {emfs a1 a3 {input_loss 0.0}} {
    set pi [expr {acos(-1)}]
    set times {}
    set envelope {}
    set input {}
    set output {}
    set top [lindex $emfs end]
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 1e-12}]
        set step [expr {min($k / 1000, 3)}]
        set emf [lindex $emfs $step]
        set amplitude [expr {0.5 * $emf}]
        set pin [expr {$amplitude * (1 - $input_loss * ($emf / $top) ** 2)}]
        lappend times $t
        lappend envelope $emf
        lappend input [expr {$pin * sin(2 * $pi * 24e9 * $t)}]
        lappend output [expr {($a1 * $amplitude + 0.75 * $a3 * $amplitude ** 3) * cos(2 * $pi * 2e9 * $t + 0.3)}]
    }
    list $times $envelope $input $output
}

test level_steps-1.1 {each level's amplitude and output tone, the input taken as linear} -body {
    lassign [stepped_record {0.03 0.1 0.2 0.3} 0.0377 -0.071 0.01] times envelope input output
    lassign [fit::level_steps $times $envelope $input $output 24e9 2e9 0.5e-9] amplitudes fundamentals
    set expected [lmap emf {0.03 0.1 0.2 0.3} {expr {0.5 * $emf}}]
    list [llength $amplitudes] \
        [lmap a $amplitudes e $expected {near $e $a 1e-4}] \
        [lmap y $fundamentals e $expected {near [expr {0.0377 * $e - 0.75 * 0.071 * $e ** 3}] $y 1e-4}]
} -result {4 {1 1 1 1} {1 1 1 1}}

test level_steps-1.2 {the sweep's cubic back through both steps} -body {
    lassign [stepped_record {0.03 0.1 0.2 0.3} 0.0377 -0.142] times envelope input output
    lassign [fit::level_steps $times $envelope $input $output 24e9 2e9 0.5e-9] amplitudes fundamentals
    lassign [fit::odd_compression $amplitudes $fundamentals] a1 a3
    list [near 0.0377 $a1 1e-3] [near -0.142 $a3 1e-2]
} -result {1 1}

test level_steps-2.1 {levels that fall} -body {
    lassign [stepped_record {0.3 0.2 0.1 0.03} 0.0377 -0.071] times envelope input output
    fit::level_steps $times $envelope $input $output 24e9 2e9 0.5e-9
} -returnCodes error -match glob -result {the levels do not rise*}

test level_steps-2.2 {a record without steps long enough} -body {
    lassign [stepped_record {0.03 0.1 0.2 0.3} 0.0377 -0.071] times envelope input output
    fit::level_steps $times $envelope $input $output 24e9 2e9 0.8e-9
} -returnCodes error -match glob -result {no level lasts*}

# the load

proc load_points {r l c} {
    set freqs {}
    set zres {}
    set zims {}
    foreach f {1e8 3e8 1e9 2e9 4e9 6e9 8e9 1e10 1.2e10} {
        lassign [fit::load_impedance $r $l $c $f] zr zi
        lappend freqs $f
        lappend zres $zr
        lappend zims $zi
    }
    list $freqs $zres $zims
}

test load_impedance-1.1 {R at DC, the parallel resonance of L and C} -body {
    lassign [fit::load_impedance 220 2.4e-9 130e-15 1.0] r0 x0
    # at w = 1/sqrt(LC) and small R, Z is near L / (R C)
    set f0 [expr {1 / (2 * acos(-1) * sqrt(2.4e-9 * 130e-15))}]
    lassign [fit::load_impedance 1.0 2.4e-9 130e-15 $f0] rr xr
    list [near 220 $r0 1e-9] [near [expr {2.4e-9 / 130e-15}] [expr {hypot($rr, $xr)}] 1e-3]
} -result {1 1}

test load_rlc-1.1 {R, L and C back from their impedance} -body {
    lassign [load_points 220 2.43e-9 131e-15] freqs zres zims
    lassign [fit::load_rlc $freqs $zres $zims] r l c worst
    list [near 220 $r 1e-6] [near 2.43e-9 $l 1e-6] [near 131e-15 $c 1e-6] [expr {$worst < 1e-6}]
} -result {1 1 1 1}

test load_rlc-1.2 {twice the coil is found as twice the coil} -body {
    lassign [load_points 220 4.86e-9 131e-15] freqs zres zims
    lassign [fit::load_rlc $freqs $zres $zims] r l c worst
    list [near 4.86e-9 $l 1e-6] [near 131e-15 $c 1e-6]
} -result {1 1}

test load_rlc-1.3 {a load with the sign of its reactance swapped fails or misses} -body {
    lassign [load_points 220 2.43e-9 131e-15] freqs zres zims
    set zims [lmap value $zims {expr {-$value}}]
    if {[catch {fit::load_rlc $freqs $zres $zims} result]} {
        set result failed
    } else {
        set result [expr {[lindex $result 3] > 0.1 ? "missed" : "fitted"}]
    }
    expr {$result in {failed missed}}
} -result 1

test load_rlc-2.1 {lists of unequal length} -body {
    fit::load_rlc {1e9 2e9 3e9} {200 190} {-10 -20 -30}
} -returnCodes error -match glob -result {frequencies and impedances differ*}

# switching

test tanh_fundamental-1.1 {x for a small drive, 4/pi for a square wave} -body {
    list [near 0.01 [fit::tanh_fundamental 0.01] 1e-4] \
        [near [expr {4 / acos(-1)}] [fit::tanh_fundamental 1000] 2e-3]
} -result {1 1}

test switching_ratio-1.1 {the drive back from its conversion ratio} -body {
    set ratio [expr {[fit::tanh_fundamental 2.94] / 2}]
    near 2.94 [fit::switching_ratio $ratio] 1e-6
} -result 1

test switching_ratio-1.2 {a smaller ratio needs a smaller drive} -body {
    set high [fit::switching_ratio 0.60]
    set low [fit::switching_ratio 0.30]
    list [expr {$low < $high}] [near 0.30 [expr {[fit::tanh_fundamental $low] / 2}] 1e-6]
} -result {1 1}

test switching_ratio-2.1 {a ratio above 2/pi has no tanh} -body {
    fit::switching_ratio 0.7
} -returnCodes error -match glob -result {*outside 0 to 2/pi*}

test switching_ratio-2.2 {a negative ratio} -body {
    fit::switching_ratio -0.5
} -returnCodes error -match glob -result {*outside 0 to 2/pi*}

# two-tone

test iip3-1.1 {IM3 60 dB under the tones at -30 dBm is an IIP3 of 0 dBm} -body {
    expr {abs([fit::iip3 -30 1.0 1e-3]) < 1e-9}
} -result 1

test iip3-1.2 {the IM3 twice as large lowers IIP3 by 3 dB} -body {
    near -3.0103 [fit::iip3 -30 1.0 2e-3] 1e-4
} -result 1

test two_tone-1.1 {the smaller tone and the larger product, in both orders} -body {
    list [fit::two_tone -30 1.0 0.9 1e-3 2e-3] [fit::two_tone -30 0.9 1.0 2e-3 1e-3]
} -match glob -result {{0.9 0.002 -3.4*} {0.9 0.002 -3.4*}}

test two_tone-2.1 {a missing product} -body {
    fit::two_tone -30 1.0 1.0 {} 1e-3
} -returnCodes error -match glob -result {not a number*}

test im3_slope-1.1 {third order rises 3 dB a dB, a fifth-order product 5} -body {
    list [near 3 [fit::im3_slope 1.0 1e-6 10.0 1e-3] 1e-12] [near 5 [fit::im3_slope 1.0 1e-6 10.0 1e-1] 1e-12]
} -result {1 1}

test im3_slope-1.2 {a falling product gives a negative slope} -body {
    expr {[fit::im3_slope 1.0 1e-3 10.0 1e-6] < 0}
} -result 1

test im3_slope-2.1 {a zero amplitude} -body {
    fit::im3_slope 1.0 0 10.0 1e-3
} -returnCodes error -match glob -result {tone amplitudes must be positive*}

# the Fourier integral on a two-tone record: tones of 1 and 0.5 at 2.000 and 2.010 GHz, and
# products of 1e-3 and 2e-3 at 1.990 and 2.020 GHz, sampled each picosecond over 100 ns

test fourier_two_tone-1.1 {each tone and product of a two-tone record} -body {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set k -10} {$k <= 100010} {incr k} {
        set t [expr {10e-9 + $k * 1e-12}]
        lappend times $t
        lappend values [expr {cos(2 * $pi * 2.000e9 * $t) + 0.5 * sin(2 * $pi * 2.010e9 * $t)
            + 1e-3 * cos(2 * $pi * 1.990e9 * $t + 1) - 2e-3 * cos(2 * $pi * 2.020e9 * $t)}]
    }
    set found {}
    foreach f {2.000e9 2.010e9 1.990e9 2.020e9} {
        lappend found [lindex [measure::fourier $times $values $f 1 10e-9 110e-9] 0]
    }
    lassign [fit::two_tone -30 {*}$found] fundamental im3 iip3
    list [near 1.0 [lindex $found 0] 1e-6] [near 0.5 [lindex $found 1] 1e-6] \
        [near 1e-3 [lindex $found 2] 1e-4] [near 2e-3 [lindex $found 3] 1e-4] \
        [near [expr {-30 + 10 * log10(0.5 / 2e-3)}] $iip3 1e-4]
} -result {1 1 1 1 1}

# levels that the block decks echo

test levels-1.1 {level lines among the log's other lines} -body {
    fit::levels "Circuit: x\nlevel v_cp = 2.01414\nnoise\nlevel quad_ma = 8.00905\n"
} -result {v_cp 2.01414 quad_ma 8.00905}

test levels-2.1 {a level that is not a number} -body {
    fit::levels "level v_cp = 2.0l414\n"
} -returnCodes error -match glob -result {level v_cp is not a number*}

# deck handling of the bench

test mixer_deck-1.1 {the include of the mixer is replaced, the rest kept} -body {
    set path [file join $scratch deck.sp]
    write_file $path "* title\n.include ../cells/mixer.sp\nvvdd vdd 0 2.5\n"
    bench::mixer_deck $path {{.include h.spice} {.include model.spice}}
} -result "* title\n.include h.spice\n.include model.spice\nvvdd vdd 0 2.5\n"

test mixer_deck-2.1 {a deck that does not include the mixer fails} -body {
    set path [file join $scratch other.sp]
    write_file $path "* title\nvvdd vdd 0 2.5\n"
    bench::mixer_deck $path {{.include model.spice}}
} -returnCodes error -match glob -result {*includes cells/mixer.sp 0 times, not once}

test replace_line-2.1 {a block deck without its netlist placeholder fails} -body {
    bench::replace_line "* title\n.include header.spice\n" {.include cells.spice} {.include x}
} -returnCodes error -result {deck holds '.include cells.spice' 0 times, not once}

test ngspice-2.1 {a deck that ngspice rejects fails the bench} -body {
    bench::ngspice $scratch broken "* broken deck\nx1 a 0 nokit_cell\nr1 a 0 1k\n.op\n.end\n"
} -returnCodes error -match glob -result {ngspice*}

file delete -force $scratch
cleanupTests
