# Model bench of the two modes: the single mixer's model with the LO error and the IF path,
# run as mixer_iq and mixer_ir on the transistors' own decks and compared with them

source [file join [file dirname [info script]] run.tcl]
source [file join [file dirname [info script]] modes_fit.tcl]

namespace eval modes {
    variable root [pwd]
    variable here [file normalize [file dirname [info script]]]
    # the Q model takes no RF termination and no LO input of its own: both stay in the I model
    variable open_ohm 1e12
}

# A deck with its .include lines of cells/ replaced: the first by lines, the rest dropped
proc modes::with_cells {text lines} {
    set out {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\.include\s+\S*cells/\S+\.sp\s*$} $line]} {
            if {!$found} {
                lappend out {*}$lines
            }
            incr found
        } else {
            lappend out $line
        }
    }
    if {!$found} {
        error "the deck includes no cell"
    }
    return [join $out \n]
}

# A top cell of cells/ without its .include lines, so its leaf cells come from the netlist
proc modes::top_spice {top} {
    variable root
    set text [measure::read_text [file join $root cells $top.sp]]
    return [join [lmap line [split $text \n] {
        if {[regexp -nocase {^\s*\.include} $line]} continue
        set line
    }] \n]
}

# ".model NAME asapeak_mixer" with the card's parameters, changed and added by overrides
proc modes::card {name card overrides} {
    set text ".model $name asapeak_mixer"
    foreach {parameter value} [dict merge $card $overrides] {
        append text "\n+ $parameter=[format %.8g $value]"
    }
    return $text
}

# A folder with the run's start-up file and the compiled models loaded
proc modes::model_folder {folder init osdis} {
    file mkdir $folder
    set text [measure::read_text $init]
    foreach osdi $osdis {
        append text "\nosdi $osdi"
    }
    bench::write_file [file join $folder .spiceinit] "$text\n"
}

proc modes::figure {figures name what} {
    if {![dict exists $figures $name]} {
        error "$what gave no $name"
    }
    return [dict get $figures $name]
}

# The signed value of largest magnitude
proc modes::worst {values} {
    set worst 0.0
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

proc modes::main {} {
    variable root
    variable open_ohm

    set dir [bench::env SIGNOFF_DIR]
    set header [bench::env SIGNOFF_HEADER]
    set netlist [bench::env SIGNOFF_NETLIST]
    set init [file join [bench::env SPICE_USERINIT_DIR] .spiceinit]

    # the single mixer's model, fitted and checked as the model bench does
    set single [bench::main]
    set card [modes::read_card [file join $dir model model.spice]]
    set osdi [file join $dir model mixer.osdi]
    set report [lmap line $single {
        if {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            format "  single %-14s %s" $name $value
        } else {
            set line
        }
    }]

    # the LO error at the quads, from the LO path alone
    set folder [file join $dir modes lo]
    file mkdir $folder
    set deck [modes::with_cells [measure::read_text [file join $root benches lo_quadrature.sp]] \
        [list ".include $header" ".include $netlist"]]
    bench::ngspice $folder lo_quadrature $deck
    set lo [bench::post benches/post/lo_quadrature.tcl $folder]
    set error [modes::lo_error $lo]
    foreach name {phase_err_deg swing_i_v swing_q_v swing_single_v} {
        lappend report [format "  lo %-14s %.6g" $name [dict get $lo $name]]
    }

    # mixer_iq: two models on one RF input, the shunt coil's own model between the pins
    set folder [file join $dir modes iq_model]
    modes::model_folder $folder $init [list $osdi]
    set quiet [dict create rf_r $open_ohm lo_r $open_ohm lo_c 0 idd 0]
    bench::write_file [file join $folder model.spice] [join [list \
        "* mixer_iq of the model at corner [bench::env SIGNOFF_CORNER]" \
        [modes::card mixer_iq_i $card [dict get $error i]] \
        [modes::card mixer_iq_q $card [dict merge $quiet [dict get $error q]]] \
        ".subckt mixer_iq RFP RFN LOP LON IFIP IFIN IFQP IFQN IREF VDD VSS" \
        "xlrf RFP RFN VCM_RF VSS lrf" \
        "ni RFP RFN LOP LON IFIP IFIN IREF VDD VSS mixer_iq_i" \
        "nq RFP RFN LOP LON IFQP IFQN IREF_Q VDD VSS mixer_iq_q" \
        ".ends mixer_iq" ""] \n]
    set deck [measure::read_text [file join $root benches iq_conversion.sp]]
    bench::ngspice $folder iq_conversion [modes::with_cells $deck \
        [list ".include $header" ".include $netlist" ".include model.spice"]]
    set iq_model [bench::post benches/post/iq_conversion.tcl $folder]

    set folder [file join $dir modes iq_mixer]
    file mkdir $folder
    bench::write_file [file join $folder top.spice] [modes::top_spice mixer_iq]
    bench::ngspice $folder iq_conversion [modes::with_cells $deck \
        [list ".include $header" ".include $netlist" ".include top.spice"]]
    set iq_mixer [bench::post benches/post/iq_conversion.tcl $folder]

    set gain_errors {}
    foreach {name label} {gain_i_db "I gain" gain_q_db "Q gain" i_over_q_db "I over Q" phase_error_deg "phase error"} {
        set model [modes::figure $iq_model $name "iq_conversion on the model"]
        set mixer [modes::figure $iq_mixer $name "iq_conversion on the transistors"]
        lappend report [format "  iq %-12s model %8.3f  transistors %8.3f  difference %7.3f" \
            $label $model $mixer [expr {$model - $mixer}]]
        set iq($name) [list $model $mixer [expr {$model - $mixer}]]
    }
    lappend gain_errors [lindex $iq(gain_i_db) 2] [lindex $iq(gain_q_db) 2]
    lappend report \
        [format "iq_model_imbalance_db = %.6g" [lindex $iq(i_over_q_db) 0]] \
        [format "iq_mixer_imbalance_db = %.6g" [lindex $iq(i_over_q_db) 1]] \
        [format "iq_imbalance_diff_db = %.6g" [lindex $iq(i_over_q_db) 2]] \
        [format "iq_model_phase_deg = %.6g" [lindex $iq(phase_error_deg) 0]] \
        [format "iq_mixer_phase_deg = %.6g" [lindex $iq(phase_error_deg) 1]] \
        [format "iq_phase_diff_deg = %.6g" [lindex $iq(phase_error_deg) 2]] \
        [format "iq_gain_i_err_db = %.6g" [lindex $iq(gain_i_db) 2]] \
        [format "iq_gain_q_err_db = %.6g" [lindex $iq(gain_q_db) 2]]

    lappend report [format "gain_err_db = %.6g" [modes::worst $gain_errors]]
    return $report
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {modes::main} report]} {
        puts stderr "model_modes: $report"
        exit 1
    }
    puts [join $report \n]
}
