# Fits for the modes bench: the LO error at the quads, the IF polyphase filter and the IF amplifier

source [file join [file dirname [info script]] fit.tcl]

namespace eval modes {
    namespace export read_card lo_error crossing_slope ppf_response ppf_fit ppf_nulls input_fit shunt_fit amp_gm
    # The rejected sequence is fitted to its relative error down to 40 dB under the passed one
    # and to the passed one's beyond: the filter's dips fall far under any rejection that the
    # mixer's own quadrature error leaves, and their depth depends on parasitics.
    variable rejection_floor 0.01
}

# The parameters of the fitted card in a model file, ".model NAME TYPE" and "+ name=value" lines
proc modes::read_card {path} {
    if {![file isfile $path]} {
        error "model card not found: $path"
    }
    set card [dict create]
    set inside 0
    foreach line [split [measure::read_text $path] \n] {
        if {[regexp -nocase {^\s*\.model\s} $line]} {
            if {$inside} {
                error "$path holds more than one .model card"
            }
            set inside 1
            continue
        }
        if {$inside && [regexp {^\s*\+\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "parameter $name of $path is not a number: '$value'"
            }
            dict set card $name $value
        } elseif {$inside} {
            set inside 0
        }
    }
    if {[dict size $card] == 0} {
        error "no parameters in a .model card of $path"
    }
    return $card
}

# LO phase and swing of each quad for the model. The I quad takes no phase of its own, since only
# the difference reaches the figures; the Q quad leads it by 90 deg plus the phase error of the
# lo_quadrature figures. The swings are scaled by the zero-crossing slopes at the quad bases
# against the single mixer's, whose LO buffer sets a_lo: the drivers limit, and a limited wave
# switches the quad as a sine of the same slope, not of the same fundamental. slopes is a dict
# of i, q and single. Returns {i {lo_phase P lo_scale S} q {lo_phase P lo_scale S}}.
proc modes::lo_error {figures slopes} {
    if {![dict exists $figures phase_err_deg]} {
        error "lo_quadrature gave no phase_err_deg"
    }
    set phase_err_deg [dict get $figures phase_err_deg]
    if {![string is double -strict $phase_err_deg]} {
        error "lo_quadrature's phase_err_deg is not a number: '$phase_err_deg'"
    }
    if {abs($phase_err_deg) >= 90} {
        error "the LO phase error of $phase_err_deg deg is no quadrature"
    }
    foreach name {i q single} {
        if {![dict exists $slopes $name]} {
            error "no zero-crossing slope at the $name quad"
        }
        set slope($name) [dict get $slopes $name]
        if {![string is double -strict $slope($name)] || $slope($name) <= 0} {
            error "the $name quad's slope is not a positive number: '$slope($name)'"
        }
    }
    return [dict create \
        i [dict create lo_phase 0.0 lo_scale [expr {$slope(i) / $slope(single)}]] \
        q [dict create lo_phase [expr {90.0 + $phase_err_deg}] \
            lo_scale [expr {$slope(q) / $slope(single)}]]]
}

# Mean magnitude of the slope where values change sign between t0 and t1, each crossing taken as
# the secant of the two samples around it
proc modes::crossing_slope {times values t0 t1} {
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length ([llength $times], [llength $values])"
    }
    set slopes {}
    set previous {}
    foreach time $times value $values {
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "non-numeric sample: time '$time', value '$value'"
        }
        if {$previous ne "" && $time >= $t0 && $time <= $t1} {
            lassign $previous time0 value0
            if {$time <= $time0} {
                error "time does not increase at $time"
            }
            if {($value0 < 0 && $value >= 0) || ($value0 > 0 && $value <= 0)} {
                lappend slopes [expr {abs($value - $value0) / ($time - $time0)}]
            }
        }
        set previous [list $time $value]
    }
    if {[llength $slopes] < 2} {
        error "[llength $slopes] zero crossings between $t0 and $t1 s"
    }
    return [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
}

# complex numbers as {real imaginary}
proc modes::Multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc modes::Divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc modes::Add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# Response of an RC polyphase filter to one sequence, from the source EMF of one input to the
# output of the same phase. The phases run IP, QP, IN, QN; every output of a stage takes R from
# its own phase and C from the next. Sequence +1 has each phase lagging the one before by 90 deg
# (Q lagging I), sequence -1 leading. The filter is symmetric, so one sequence reduces each
# stage to a two-port of one node: with the input U, the output W, g = 1/R, s = j w and l the
# next phase over this one (-j or +j),
#   I_in  = U (g + s C) - W (g + s C / l)
#   I_out = U (g + s C l) - W (g + s C)
# The chain is solved from the load back to the source, a resistance r_source a phase.
# stages: {{R C} ...}, input first; load: the admittance {re im} from each output to ground.
# Returns the response as {re im}.
proc modes::ppf_response {stages r_source load f sequence} {
    if {$sequence ni {1 -1}} {
        error "sequence must be 1 or -1: '$sequence'"
    }
    set w [expr {2 * acos(-1) * $f}]
    set next [list 0.0 [expr {-$sequence}]]
    set previous [list 0.0 [expr {double($sequence)}]]
    set voltage {1.0 0.0}
    set current [modes::Multiply $load $voltage]
    foreach stage [lreverse $stages] {
        lassign $stage r c
        set g [expr {1.0 / $r}]
        set sc [list 0.0 [expr {$w * $c}]]
        set through [modes::Add [list $g 0.0] [modes::Multiply $sc $next]]
        if {hypot([lindex $through 0], [lindex $through 1]) < 1e-12 * $g} {
            # the stage's own null: nothing reaches the output
            return {0.0 0.0}
        }
        set shunt [modes::Add [list $g 0.0] $sc]
        set input [modes::Divide [modes::Add $current [modes::Multiply $voltage $shunt]] $through]
        set back [modes::Add [list $g 0.0] [modes::Multiply $sc $previous]]
        set current [modes::Add [modes::Multiply $input $shunt] \
            [modes::Multiply {-1.0 0.0} [modes::Multiply $voltage $back]]]
        set voltage $input
    }
    set emf [modes::Add $voltage [list [expr {$r_source * [lindex $current 0]}] \
        [expr {$r_source * [lindex $current 1]}]]]
    return [modes::Divide {1.0 0.0} $emf]
}

# Frequencies of the dips of a magnitude over a rising frequency list, one a stage
proc modes::ppf_nulls {freqs magnitudes} {
    set nulls {}
    for {set k 1} {$k < [llength $freqs] - 1} {incr k} {
        set here [lindex $magnitudes $k]
        if {$here < [lindex $magnitudes $k-1] && $here <= [lindex $magnitudes $k+1]} {
            lappend nulls [lindex $freqs $k]
        }
    }
    return $nulls
}

# R and C of each stage of the polyphase filter from its two sequence responses, each a list of
# {re im} over freqs, with the source resistance a phase and the load admittance {re im} a
# phase at each frequency. The stages start at the dips of the rejected sequence, on one common
# resistance found by a scan; Levenberg-Marquardt on log R and log C then fits the relative error
# of both responses, the rejected one's down to the floor above. Returns {stages worst} with
# worst the largest residual.
proc modes::ppf_fit {freqs passed rejected r_source loads} {
    set count [llength $freqs]
    if {$count < 4 || [llength $passed] != $count || [llength $rejected] != $count
            || [llength $loads] != $count} {
        error "the filter's responses and loads do not match its $count frequencies"
    }
    foreach f $freqs h $passed hr $rejected y $loads {
        foreach value [concat [list $f] $h $hr $y] {
            if {![string is double -strict $value]} {
                error "not a number in the filter's data: '$value'"
            }
        }
        if {[llength $h] != 2 || [llength $hr] != 2 || [llength $y] != 2} {
            error "a response or load is not {re im}"
        }
    }
    if {![string is double -strict $r_source] || $r_source < 0} {
        error "source resistance must be a number >= 0: '$r_source'"
    }
    set nulls [modes::ppf_nulls $freqs [lmap h $rejected {expr {hypot([lindex $h 0], [lindex $h 1])}}]]
    if {[llength $nulls] == 0} {
        error "the rejected sequence shows no null between [lindex $freqs 0] and [lindex $freqs end] Hz"
    }

    # start: one resistance for every stage, the best of a scan from 20 ohm to 20 kohm
    set best {}
    for {set k 0} {$k <= 30} {incr k} {
        set r [expr {20.0 * pow(10, $k / 10.0)}]
        set stages [lmap f0 $nulls {list $r [expr {1.0 / (2 * acos(-1) * $f0 * $r)}]}]
        set cost [modes::PpfCost $stages $freqs $passed $rejected $r_source $loads]
        if {$best eq "" || $cost < [lindex $best 0]} {
            set best [list $cost $stages]
        }
    }
    set stages [lindex $best 1]

    set command [list modes::PpfResiduals $freqs $passed $rejected $r_source $loads]
    set params [modes::levenberg $command [concat {*}$stages]]
    set stages {}
    foreach {r c} $params {
        lappend stages [list $r $c]
    }
    set worst 0.0
    foreach {er ei} [{*}$command $params] {
        set worst [expr {max($worst, hypot($er, $ei))}]
    }
    return [list $stages $worst]
}

proc modes::PpfResiduals {freqs passed rejected r_source loads params} {
    set stages {}
    foreach {r c} $params {
        lappend stages [list $r $c]
    }
    variable rejection_floor
    set residuals {}
    foreach f $freqs h_passed $passed h_rejected $rejected load $loads {
        set size [expr {hypot([lindex $h_passed 0], [lindex $h_passed 1])}]
        if {$size == 0} {
            error "the passed response is zero at $f Hz"
        }
        set sizes [list $size [expr {max(hypot([lindex $h_rejected 0], [lindex $h_rejected 1]),
            $rejection_floor * $size)}]]
        foreach sequence {1 -1} measured [list $h_passed $h_rejected] size $sizes {
            lassign [modes::ppf_response $stages $r_source $load $f $sequence] fr fi
            lassign $measured mr mi
            lappend residuals [expr {($fr - $mr) / $size}] [expr {($fi - $mi) / $size}]
        }
    }
    return $residuals
}

proc modes::PpfCost {stages freqs passed rejected r_source loads} {
    return [modes::Cost [modes::PpfResiduals $freqs $passed $rejected $r_source $loads [concat {*}$stages]]]
}

proc modes::Cost {residuals} {
    set sum 0.0
    foreach value $residuals {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# Levenberg-Marquardt on the logarithms of positive parameters: command, given the parameters
# as its last argument, returns the residuals. The damping enters as rows appended to the
# least-squares system, and each step is held within a factor of two. Returns the parameters.
proc modes::levenberg {command params} {
    foreach value $params {
        if {![string is double -strict $value] || $value <= 0} {
            error "a start value is not a positive number: '$value'"
        }
    }
    set size [llength $params]
    set residuals [{*}$command $params]
    set cost [modes::Cost $residuals]
    set damping 1e-2
    for {set iteration 0} {$iteration < 100} {incr iteration} {
        set columns {}
        for {set k 0} {$k < $size} {incr k} {
            set moved $params
            lset moved $k [expr {[lindex $params $k] * (1 + 1e-6)}]
            lappend columns [lmap a [{*}$command $moved] b $residuals {expr {($a - $b) / 1e-6}}]
        }
        set rows {}
        for {set i 0} {$i < [llength $residuals]} {incr i} {
            lappend rows [lmap column $columns {lindex $column $i}]
        }
        set rhs [lmap value $residuals {expr {-$value}}]
        set improved 0
        while {$damping < 1e6} {
            set system $rows
            set right $rhs
            for {set k 0} {$k < $size} {incr k} {
                set row [lrepeat $size 0.0]
                lset row $k [expr {sqrt($damping)}]
                lappend system $row
                lappend right 0.0
            }
            set step [fit::least_squares $system $right]
            set trial [lmap value $params delta $step {
                expr {$value * exp(max(-0.7, min(0.7, $delta)))}
            }]
            set trial_residuals [{*}$command $trial]
            set trial_cost [modes::Cost $trial_residuals]
            if {$trial_cost < $cost} {
                set largest [tcl::mathfunc::max {*}[lmap delta $step {expr {abs($delta)}}]]
                set params $trial
                set residuals $trial_residuals
                set cost $trial_cost
                set damping [expr {max($damping / 3, 1e-9)}]
                set improved 1
                break
            }
            set damping [expr {$damping * 4}]
        }
        if {!$improved || $largest < 1e-8} {
            break
        }
    }
    return $params
}

# Admittance {re im} at f of a MIM of cc in series with rb and cb in parallel: the coupling into
# a base with its bias resistor and input capacitance
proc modes::coupled_admittance {cc rb cb f} {
    set w [expr {2 * acos(-1) * $f}]
    set base [modes::Divide [list $rb 0.0] [list 1.0 [expr {$w * $rb * $cb}]]]
    set total [modes::Add $base [list 0.0 [expr {-1.0 / ($w * $cc)}]]]
    return [modes::Divide {1.0 0.0} $total]
}

# cc, rb and cb of coupled_admittance from admittances {re im} over freqs, started from the best
# of a coarse grid. Returns {cc rb cb worst}, worst the largest relative error.
proc modes::input_fit {freqs admittances} {
    if {[llength $freqs] < 3 || [llength $admittances] != [llength $freqs]} {
        error "the input needs three or more admittances, one a frequency"
    }
    foreach f $freqs y $admittances {
        if {[llength $y] != 2} {
            error "an admittance is not {re im}: '$y'"
        }
        foreach value [concat [list $f] $y] {
            if {![string is double -strict $value]} {
                error "not a number in the input's data: '$value'"
            }
        }
        if {[lindex $y 0] <= 0 || [lindex $y 1] <= 0} {
            error "the input at $f Hz is no lossy capacitance (Y = [lindex $y 0] + j [lindex $y 1])"
        }
    }
    set command [list modes::InputResiduals $freqs $admittances]
    set best {}
    foreach cc {10e-15 30e-15 100e-15 300e-15 1e-12 3e-12} {
        foreach rb {100 300 1e3 3e3 10e3 30e3} {
            foreach cb {1e-15 10e-15 30e-15 100e-15 300e-15} {
                set cost [modes::Cost [{*}$command [list $cc $rb $cb]]]
                if {$best eq "" || $cost < [lindex $best 0]} {
                    set best [list $cost [list $cc $rb $cb]]
                }
            }
        }
    }
    set params [modes::levenberg $command [lindex $best 1]]
    set worst 0.0
    foreach {er ei} [{*}$command $params] {
        set worst [expr {max($worst, hypot($er, $ei))}]
    }
    return [concat $params [list $worst]]
}

proc modes::InputResiduals {freqs admittances params} {
    lassign $params cc rb cb
    set residuals {}
    foreach f $freqs y $admittances {
        lassign [modes::coupled_admittance $cc $rb $cb $f] fr fi
        lassign $y mr mi
        set size [expr {hypot($mr, $mi)}]
        lappend residuals [expr {($fr - $mr) / $size}] [expr {($fi - $mi) / $size}]
    }
    return $residuals
}

# R and C in parallel from impedances {re im} over freqs, by least squares on the admittance.
# Returns {r c worst}, worst the largest relative error of the impedance.
proc modes::shunt_fit {freqs impedances} {
    if {[llength $freqs] < 2 || [llength $impedances] != [llength $freqs]} {
        error "the shunt needs two or more impedances, one a frequency"
    }
    set rows {}
    set rhs {}
    foreach f $freqs z $impedances {
        if {[llength $z] != 2} {
            error "an impedance is not {re im}: '$z'"
        }
        foreach value [concat [list $f] $z] {
            if {![string is double -strict $value]} {
                error "not a number in the shunt's data: '$value'"
            }
        }
        lassign [modes::Divide {1.0 0.0} $z] gr gi
        set w [expr {2 * acos(-1) * $f}]
        lappend rows {1.0 0.0} [list 0.0 $w]
        lappend rhs $gr $gi
    }
    lassign [fit::least_squares $rows $rhs] g c
    if {$g <= 0 || $c < 0} {
        error "the impedance is no resistance with capacitance across (G $g, C $c)"
    }
    set worst 0.0
    foreach f $freqs z $impedances {
        set w [expr {2 * acos(-1) * $f}]
        lassign [modes::Divide {1.0 0.0} [list $g [expr {$w * $c}]]] fr fi
        lassign $z mr mi
        set worst [expr {max($worst, hypot($fr - $mr, $fi - $mi) / hypot($mr, $mi))}]
    }
    return [list [expr {1.0 / $g}] $c $worst]
}

# Transconductance of the amplifier's pair from its differential gain over freqs: the gain over
# the input network's transfer to the bases and the load impedance r and c of each side. Returns
# {gm spread}: the mean magnitude and the largest relative departure from it.
proc modes::amp_gm {freqs gains cc rb cb r c} {
    if {[llength $freqs] < 1 || [llength $gains] != [llength $freqs]} {
        error "the gain needs one value a frequency"
    }
    set values {}
    foreach f $freqs gain $gains {
        if {[llength $gain] != 2} {
            error "a gain is not {re im}: '$gain'"
        }
        foreach value [concat [list $f] $gain] {
            if {![string is double -strict $value]} {
                error "not a number in the gain's data: '$value'"
            }
        }
        set w [expr {2 * acos(-1) * $f}]
        set base [modes::Divide [list $rb 0.0] [list 1.0 [expr {$w * $rb * $cb}]]]
        set transfer [modes::Divide $base [modes::Add $base [list 0.0 [expr {-1.0 / ($w * $cc)}]]]]
        set load [modes::Divide [list $r 0.0] [list 1.0 [expr {$w * $r * $c}]]]
        lassign [modes::Divide $gain [modes::Multiply $transfer $load]] gr gi
        lappend values [expr {hypot($gr, $gi)}]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    if {$mean <= 0} {
        error "the amplifier shows no gain"
    }
    set spread [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value / $mean - 1)}}]]
    return [list $mean $spread]
}
