# Fits for the model bench: tables, least squares, the load, the switching and two-tone IIP3

source [file join [file dirname [info script]] .. post measure.tcl]

namespace eval fit {
    namespace export read_table solve least_squares odd_compression level_steps load_rlc load_impedance
    namespace export tanh_fundamental switching_ratio iip3 two_tone im3_slope levels
}

# A table written by ngspice's wrdata with wr_vecnames and wr_singlescale: one header line of
# names, then rows of numbers. Returns a dict of name to list of values; every row must have
# every column and every value must be a number.
proc fit::read_table {path} {
    if {![file isfile $path]} {
        error "table not found: $path"
    }
    set lines [lmap line [split [measure::read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    if {[llength $lines] < 2} {
        error "table has no rows: $path"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "table has no header line: $path"
        }
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "line $number of $path has [llength $values] values for [llength $names] columns"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "line $number of $path: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Gaussian elimination with partial pivoting: solves A x = b for a square A (list of rows)
proc fit::solve {matrix rhs} {
    set n [llength $rhs]
    if {[llength $matrix] != $n} {
        error "matrix has [llength $matrix] rows for $n right-hand values"
    }
    set a {}
    foreach row $matrix value $rhs {
        if {[llength $row] != $n} {
            error "matrix row has [llength $row] entries, not $n"
        }
        lappend a [lmap entry [concat $row [list $value]] {
            if {![string is double -strict $entry]} {
                error "not a number: '$entry'"
            }
            expr {double($entry)}
        }]
    }
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $a $i $k]) > abs([lindex $a $pivot $k])} {
                set pivot $i
            }
        }
        set scale 0.0
        foreach row $a {
            foreach value [lrange $row 0 end-1] {
                set scale [expr {max($scale, abs($value))}]
            }
        }
        if {abs([lindex $a $pivot $k]) <= 1e-13 * $scale} {
            error "singular system at column $k"
        }
        if {$pivot != $k} {
            set row [lindex $a $k]
            lset a $k [lindex $a $pivot]
            lset a $pivot $row
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $a $i $k] / [lindex $a $k $k]}]
            for {set j $k} {$j <= $n} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] - $factor * [lindex $a $k $j]}]
            }
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $a $i $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $a $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / [lindex $a $i $i]}]
    }
    return $x
}

# Least squares: the x that minimises |A x - b| over the rows of A, by the normal equations
# with each column scaled to unit length first
proc fit::least_squares {rows rhs} {
    if {[llength $rows] != [llength $rhs]} {
        error "[llength $rows] rows for [llength $rhs] values"
    }
    set n [llength [lindex $rows 0]]
    if {[llength $rows] < $n} {
        error "[llength $rows] rows cannot fix $n unknowns"
    }
    set norms [lrepeat $n 0.0]
    foreach row $rows {
        if {[llength $row] != $n} {
            error "rows differ in length"
        }
        for {set j 0} {$j < $n} {incr j} {
            lset norms $j [expr {[lindex $norms $j] + [lindex $row $j] ** 2}]
        }
    }
    set norms [lmap value $norms {
        if {$value <= 0} {
            error "a column of the system is zero"
        }
        expr {sqrt($value)}
    }]
    set normal {}
    set projected {}
    for {set i 0} {$i < $n} {incr i} {
        set line {}
        for {set j 0} {$j < $n} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line [expr {$sum / ([lindex $norms $i] * [lindex $norms $j])}]
        }
        lappend normal $line
        set sum 0.0
        foreach row $rows value $rhs {
            set sum [expr {$sum + [lindex $row $i] * $value}]
        }
        lappend projected [expr {$sum / [lindex $norms $i]}]
    }
    set x [fit::solve $normal $projected]
    return [lmap value $x norm $norms {expr {$value / $norm}}]
}

# The odd polynomial y = a1 x + a3 x^3 + a5 x^5 whose fundamental follows a single-tone sweep:
# for x = A cos t the fundamental is a1 A + 3/4 a3 A^3 + 5/8 a5 A^5, fitted to the measured
# gain over A. The fifth-order term takes the top of the sweep, so a3 is the small-signal cubic.
# Returns {a1 a3}.
proc fit::odd_compression {amplitudes fundamentals} {
    if {[llength $amplitudes] != [llength $fundamentals]} {
        error "amplitudes and fundamentals differ in length ([llength $amplitudes], [llength $fundamentals])"
    }
    set rows {}
    set rhs {}
    foreach a $amplitudes y $fundamentals {
        if {![string is double -strict $a] || ![string is double -strict $y]} {
            error "non-numeric point ($a, $y)"
        }
        if {$a <= 0 || $y <= 0} {
            error "amplitudes must be positive ($a, $y)"
        }
        lappend rows [list 1.0 [expr {$a * $a}] [expr {$a ** 4}]]
        lappend rhs [expr {$y / $a}]
    }
    if {[llength $rows] < 4} {
        error "[llength $rows] levels cannot fix the first, third and fifth orders with one to spare"
    }
    lassign [fit::least_squares $rows $rhs] a1 c3 c5
    return [list $a1 [expr {$c3 * 4.0 / 3.0}]]
}

# A stepped single-tone record: the input's tone at f_in and the output's at f_out, read over
# the last window of each level of the envelope. The input is taken as linear in the envelope
# from its lowest level on, so any compression at the input stays with the output's. Returns
# {amplitudes fundamentals}, the input amplitudes in the input's own unit.
proc fit::level_steps {times envelope input output f_in f_out window} {
    set steps [measure::plateaus $times $envelope [expr {1.5 * $window}]]
    if {[llength $steps] < 2} {
        error "[llength $steps] levels in the record"
    }
    set amplitudes {}
    set fundamentals {}
    set previous {}
    foreach step $steps {
        lassign $step t_start t_end level
        if {$level <= 0 || ($previous ne "" && $level <= $previous)} {
            error "the levels do not rise from a positive first one ($previous, then $level)"
        }
        set previous $level
        set t0 [expr {$t_end - $window}]
        set in [lindex [measure::fourier $times $input $f_in 1 $t0 $t_end] 0]
        set out [lindex [measure::fourier $times $output $f_out 1 $t0 $t_end] 0]
        if {![info exists scale]} {
            set scale [expr {$in / $level}]
        }
        lappend amplitudes [expr {$level * $scale}]
        lappend fundamentals $out
    }
    return [list $amplitudes $fundamentals]
}

# Impedance of one side of the load at f: R + j w L in series, C across
proc fit::load_impedance {r l c f} {
    set w [expr {2 * acos(-1) * $f}]
    # Z = (R + jwL) / (1 - w^2 L C + j w R C)
    set nr $r
    set ni [expr {$w * $l}]
    set dr [expr {1 - $w * $w * $l * $c}]
    set di [expr {$w * $r * $c}]
    set d2 [expr {$dr * $dr + $di * $di}]
    return [list [expr {($nr * $dr + $ni * $di) / $d2}] [expr {($ni * $dr - $nr * $di) / $d2}]]
}

# R, L and C of one side of the load from its impedance at a list of frequencies. The linear
# form Z = R + jwL - jwC R Z + w^2 L C Z, with R C and L C taken as unknowns of their own, gives
# a start; Gauss-Newton on the relative error of Z then fits R, L and C. Returns {R L C worst}
# with worst the largest relative error of |Z - Zfit| / |Z| over the points.
proc fit::load_rlc {freqs zres zims} {
    if {[llength $freqs] != [llength $zres] || [llength $freqs] != [llength $zims]} {
        error "frequencies and impedances differ in length"
    }
    if {[llength $freqs] < 3} {
        error "fewer than three frequencies"
    }
    set two_pi [expr {2 * acos(-1)}]
    set rows {}
    set rhs {}
    foreach f $freqs zr $zres zi $zims {
        foreach value [list $f $zr $zi] {
            if {![string is double -strict $value]} {
                error "non-numeric point '$value'"
            }
        }
        if {$f <= 0} {
            error "frequency must be positive: $f"
        }
        set w [expr {$two_pi * $f}]
        # unknowns R, L, RC, LC; real and imaginary parts of each equation
        lappend rows [list 1.0 0.0 [expr {$w * $zi}] [expr {$w * $w * $zr}]]
        lappend rhs $zr
        lappend rows [list 0.0 $w [expr {-$w * $zr}] [expr {$w * $w * $zi}]]
        lappend rhs $zi
    }
    lassign [fit::least_squares $rows $rhs] r l rc lc
    if {$r <= 0 || $l <= 0} {
        error "the load does not look like R and L in series with C across (R $r, L $l)"
    }
    set c [expr {max($rc / $r, 0.0)}]

    # Gauss-Newton on log R, log L and C scaled by its start, relative residuals
    set params [list $r $l [expr {max($c, 1e-15)}]]
    for {set iteration 0} {$iteration < 30} {incr iteration} {
        set residuals [fit::LoadResiduals $params $freqs $zres $zims]
        set jacobian {}
        for {set k 0} {$k < 3} {incr k} {
            set step [expr {1e-6 * [lindex $params $k]}]
            set moved $params
            lset moved $k [expr {[lindex $params $k] + $step}]
            set column [lmap a [fit::LoadResiduals $moved $freqs $zres $zims] b $residuals {
                expr {($a - $b) / $step * [lindex $params $k]}
            }]
            lappend jacobian $column
        }
        set rows [lmap a [lindex $jacobian 0] b [lindex $jacobian 1] c [lindex $jacobian 2] {
            list $a $b $c
        }]
        set delta [fit::least_squares $rows [lmap value $residuals {expr {-$value}}]]
        set largest 0.0
        for {set k 0} {$k < 3} {incr k} {
            # relative steps, limited to a factor of two
            set relative [expr {max(-0.5, min(1.0, [lindex $delta $k]))}]
            lset params $k [expr {[lindex $params $k] * (1 + $relative)}]
            set largest [expr {max($largest, abs($relative))}]
        }
        if {$largest < 1e-9} {
            break
        }
    }
    set worst 0.0
    foreach {er ei} [fit::LoadResiduals $params $freqs $zres $zims] {
        set worst [expr {max($worst, hypot($er, $ei))}]
    }
    return [concat $params [list $worst]]
}

proc fit::LoadResiduals {params freqs zres zims} {
    lassign $params r l c
    set residuals {}
    foreach f $freqs zr $zres zi $zims {
        lassign [fit::load_impedance $r $l $c $f] fr fi
        set size [expr {hypot($zr, $zi)}]
        lappend residuals [expr {($fr - $zr) / $size}] [expr {($fi - $zi) / $size}]
    }
    return $residuals
}

# Fundamental Fourier coefficient b1 of tanh(x cos t): (2/pi) times the integral over 0..pi of
# tanh(x cos t) cos t dt. It is x for a small x and 4/pi for a square wave.
proc fit::tanh_fundamental {x} {
    if {![string is double -strict $x] || $x < 0} {
        error "drive must be a number >= 0: '$x'"
    }
    set pi [expr {acos(-1)}]
    set steps 400
    set h [expr {$pi / $steps}]
    set sum 0.0
    for {set k 0} {$k <= $steps} {incr k} {
        set t [expr {$k * $h}]
        set weight [expr {($k == 0 || $k == $steps) ? 1 : (($k % 2) ? 4 : 2)}]
        set sum [expr {$sum + $weight * tanh($x * cos($t)) * cos($t)}]
    }
    return [expr {2.0 / $pi * $sum * $h / 3.0}]
}

# The drive x = A / V_sw of tanh(x cos t) whose conversion ratio, IF current over steered RF
# current, is ratio: b1(x) / 2 = ratio. The ratio must lie between 0 and 2/pi.
proc fit::switching_ratio {ratio} {
    if {![string is double -strict $ratio]} {
        error "conversion ratio is not a number: '$ratio'"
    }
    set ideal [expr {2.0 / acos(-1)}]
    if {$ratio <= 0 || $ratio >= 0.999 * $ideal} {
        error "conversion ratio $ratio lies outside 0 to 2/pi: no tanh switching gives it"
    }
    set low 0.0
    set high 1.0
    while {[fit::tanh_fundamental $high] / 2 < $ratio} {
        set high [expr {2 * $high}]
    }
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[fit::tanh_fundamental $middle] / 2 < $ratio} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Input IIP3 in dBm from a two-tone at pin_dbm a tone: the fundamental and third-order
# amplitudes at the output (any one unit), IIP3 = P_in + (P_fund - P_im3) / 2
proc fit::iip3 {pin_dbm fundamental im3} {
    foreach value [list $pin_dbm $fundamental $im3] {
        if {![string is double -strict $value]} {
            error "not a number: '$value'"
        }
    }
    if {$fundamental <= 0 || $im3 <= 0} {
        error "tone amplitudes must be positive (fundamental $fundamental, IM3 $im3)"
    }
    return [expr {$pin_dbm + 10 * log10($fundamental / $im3)}]
}

# The worst of a two-tone's sidebands: the smaller of the two IF tones and the larger of the
# two third-order products. Returns {fundamental im3 iip3_dbm}.
proc fit::two_tone {pin_dbm tone_a tone_b im3_low im3_high} {
    foreach value [list $tone_a $tone_b $im3_low $im3_high] {
        if {![string is double -strict $value]} {
            error "not a number: '$value'"
        }
    }
    set fundamental [expr {min($tone_a, $tone_b)}]
    set im3 [expr {max($im3_low, $im3_high)}]
    return [list $fundamental $im3 [fit::iip3 $pin_dbm $fundamental $im3]]
}

# dB of IM3 a dB of fundamental between two levels; 3 where the third-order term rules
proc fit::im3_slope {fund_low im3_low fund_high im3_high} {
    foreach value [list $fund_low $im3_low $fund_high $im3_high] {
        if {![string is double -strict $value] || $value <= 0} {
            error "tone amplitudes must be positive numbers: '$value'"
        }
    }
    if {$fund_high == $fund_low} {
        error "the two levels give the same fundamental"
    }
    return [expr {log10($im3_high / $im3_low) / log10($fund_high / $fund_low)}]
}

# "level NAME = VALUE" lines that the block decks echo, as a dict
proc fit::levels {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^level\s+(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "level $name is not a number: '$value'"
            }
            dict set result $name $value
        }
    }
    return $result
}
