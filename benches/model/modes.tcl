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

    # mixer_ir: the IF path's blocks, then the model against the transistors
    lassign [modes::image_reject $card $error $osdi] ir_report ir_gain_errors irr_errors
    lappend report {*}$ir_report
    lappend gain_errors {*}$ir_gain_errors

    lappend report \
        [format "gain_err_db = %.6g" [modes::worst $gain_errors]] \
        [format "irr_err_db = %.6g" [modes::worst $irr_errors]]
    return $report
}

# The image-reject mixer: its own followers, the IF filter and the IF amplifier fitted from block
# runs, the model built on them and the image bench run on it and on the transistors. Returns
# {report gain_errors irr_errors}.
proc modes::image_reject {card error osdi} {
    variable root
    variable open_ohm

    set dir [bench::env SIGNOFF_DIR]
    set header [bench::env SIGNOFF_HEADER]
    set netlist [bench::env SIGNOFF_NETLIST]
    set init [file join [bench::env SPICE_USERINIT_DIR] .spiceinit]
    set vt [expr {1.380649e-23 * ([bench::env SIGNOFF_TEMP] + 273.15) / 1.602176634e-19}]
    set blocks [file join $dir modes ir_blocks]
    file mkdir $blocks
    file copy -force [file join $dir blocks levels.spice] $blocks
    set report {}

    # the I and Q followers, which drive the filter
    set deck [bench::replace_line [bench::block_deck follower] \
        {xef inp inn ifp ifn vb_ef vdd 0 ef_out} {xef inp inn ifp ifn vb_ef vdd 0 ef_ppf}]
    bench::ngspice $blocks follower $deck
    lassign [bench::fit_follower $blocks $vt] a_ef ief ree
    set r_out [expr {$ree + $vt / $ief}]
    set followers [dict create a_ef $a_ef ief $ief ree $ree]

    # the filter between the followers' output resistance and the amplifier, at their level
    set levels [fit::levels [measure::read_text [file join $dir blocks load.log]]]
    set v_f [expr {([dict get $levels v_ifp] + [dict get $levels v_ifn]) / 2}]
    bench::write_file [file join $blocks ifpath.spice] \
        [format ".param r_src=%.6g v_f=%.6g\n" $r_out $v_f]
    bench::ngspice $blocks ifppf [bench::block_deck ifppf]
    set passed [fit::read_table [file join $blocks ifppf_passed.dat]]
    set rejected [fit::read_table [file join $blocks ifppf_rejected.dat]]
    set freqs [dict get $passed frequency]
    set h_passed [lmap re [dict get $passed real(v(oip))] im [dict get $passed imag(v(oip))] {list $re $im}]
    set h_rejected [lmap re [dict get $rejected real(v(oip))] im [dict get $rejected imag(v(oip))] {list $re $im}]
    set loads [lmap re [dict get $passed real(load)] im [dict get $passed imag(load)] {list $re $im}]
    lassign [modes::ppf_fit $freqs $h_passed $h_rejected $r_out $loads] stages ppf_error
    if {$ppf_error > 0.1} {
        error "the IF filter's stages miss its responses by [format %.1f [expr {100 * $ppf_error}]]%"
    }

    # the amplifier, with ef_out on its outputs
    set log [bench::ngspice $blocks ifamp [bench::block_deck ifamp]]
    set amp_levels [fit::levels $log]
    foreach name {v_out v_if} {
        if {![dict exists $amp_levels $name]} {
            error "the amplifier run gave no level $name"
        }
    }
    set table [fit::read_table [file join $blocks ifamp_ac.dat]]
    set amp_freqs [dict get $table frequency]
    set y_in [lmap re [dict get $table real(y_in)] im [dict get $table imag(y_in)] {list $re $im}]
    set y_dummy [lmap re [dict get $table real(y_dummy)] im [dict get $table imag(y_dummy)] {list $re $im}]
    set gains [lmap re [dict get $table real(gain)] im [dict get $table imag(gain)] {list $re $im}]
    set table [fit::read_table [file join $blocks ifamp_z.dat]]
    # the differential impedance is two sides in series
    set z_side [lmap re [dict get $table real(z_out)] im [dict get $table imag(z_out)] {
        list [expr {$re / 2}] [expr {$im / 2}]
    }]
    lassign [modes::input_fit $amp_freqs $y_in] cc rb cb input_error
    lassign [modes::input_fit $amp_freqs $y_dummy] dcc drb dcb dummy_error
    lassign [modes::shunt_fit $amp_freqs $z_side] rl cl output_error
    lassign [modes::amp_gm $amp_freqs $gains $cc $rb $cb $rl $cl] gm gm_spread
    foreach {what value} [list input $input_error dummy $dummy_error output $output_error gain $gm_spread] {
        if {$value > 0.1} {
            error "the amplifier's $what fit misses by [format %.1f [expr {100 * $value}]]%"
        }
    }
    set itail [expr {([bench::env SIGNOFF_VDD] - [dict get $amp_levels v_out]) / $rl}]
    if {$itail <= 0} {
        error "the amplifier's outputs sit above the supply"
    }
    set amp [dict create cc $cc rb $rb cb $cb dcc $dcc drb $drb dcb $dcb gm $gm itail $itail rl $rl cl $cl]
    set output [dict create a_ef [dict get $card a_ef] ief [dict get $card ief] \
        ree [dict get $card ree] vcm [dict get $amp_levels v_if]]

    # the model: the quadrature mixer's two paths into an ideal filter of the fitted stages
    set folder [file join $dir modes ir_model]
    set ifpath [file join $folder ifpath.osdi]
    file mkdir $folder
    if {[catch {exec -ignorestderr openvaf [file join $root model ifpath.va] -o $ifpath} message] || ![file isfile $ifpath]} {
        error "OpenVAF did not compile model/ifpath.va: $message"
    }
    modes::model_folder $folder $init [list $osdi $ifpath]
    set quiet [dict create rf_r $open_ohm lo_r $open_ohm lo_c 0 idd 0]
    set lines [list \
        "* mixer_ir of the model at corner [bench::env SIGNOFF_CORNER]" \
        [modes::card mixer_ir_i $card [dict merge $followers [dict get $error i]]] \
        [modes::card mixer_ir_q $card [dict merge $quiet $followers [dict get $error q]]] \
        [modes::params_card if_amp_fit asapeak_ifamp $amp] \
        [modes::params_card if_out_fit asapeak_follower $output] \
        [modes::ppf_subckt if_ppf_fit $stages] \
        ".subckt mixer_ir RFP RFN LOP LON IFP IFN IREF VDD VSS" \
        "xlrf RFP RFN VCM_RF VSS lrf" \
        "ni RFP RFN LOP LON FIP FIN IREF VDD VSS mixer_ir_i" \
        "nq RFP RFN LOP LON FQP FQN IREF_Q VDD VSS mixer_ir_q" \
        "xifppf FIP FQP FIN FQN OIP OQP OIN OQN VSS if_ppf_fit" \
        "namp OIP OIN OQP OQN AP AN VDD VSS if_amp_fit" \
        "nout AP AN IFP IFN VSS if_out_fit" \
        ".ends mixer_ir" ""]
    bench::write_file [file join $folder model.spice] [join $lines \n]
    set deck [measure::read_text [file join $root benches image_rejection.sp]]
    bench::ngspice $folder image_rejection [modes::with_cells $deck \
        [list ".include $header" ".include $netlist" ".include model.spice"]]
    set ir_model [bench::post benches/post/image_rejection.tcl $folder]

    set folder [file join $dir modes ir_mixer]
    file mkdir $folder
    bench::write_file [file join $folder top.spice] [modes::top_spice mixer_ir]
    bench::ngspice $folder image_rejection [modes::with_cells $deck \
        [list ".include $header" ".include $netlist" ".include top.spice"]]
    set ir_mixer [bench::post benches/post/image_rejection.tcl $folder]

    foreach {name value} [concat $followers [list r_out $r_out]] {
        lappend report [format "  fit ef_ppf %-6s %.6g" $name $value]
    }
    set k 0
    foreach stage $stages {
        incr k
        lappend report [format "  fit if_ppf stage %d: R %.1f ohm, C %.1f fF, pole %.3f GHz" $k \
            [lindex $stage 0] [expr {1e15 * [lindex $stage 1]}] \
            [expr {1e-9 / (2 * acos(-1) * [lindex $stage 0] * [lindex $stage 1])}]]
    }
    foreach {name value} [concat $amp $output] {
        lappend report [format "  fit if_amp %-6s %.6g" $name $value]
    }
    lappend report [format "  filter fit misses by %.2f%%; amplifier input %.2f%%, dummy %.2f%%, output %.2f%%, gm spread %.2f%%" \
        [expr {100 * $ppf_error}] [expr {100 * $input_error}] [expr {100 * $dummy_error}] \
        [expr {100 * $output_error}] [expr {100 * $gm_spread}]]

    set gain_errors {}
    set irr_errors {}
    foreach name {gain_24000_db gain_24250_db irr_24000_db irr_24250_db} {
        set model [modes::figure $ir_model $name "image_rejection on the model"]
        set mixer [modes::figure $ir_mixer $name "image_rejection on the transistors"]
        set difference [expr {$model - $mixer}]
        regexp {^(\w+)_db$} $name -> stem
        lappend report \
            [format "ir_model_%s_db = %.6g" $stem $model] \
            [format "ir_mixer_%s_db = %.6g" $stem $mixer] \
            [format "ir_%s_err_db = %.6g" $stem $difference]
        if {[string match gain_* $name]} {
            lappend gain_errors $difference
        } else {
            lappend irr_errors $difference
        }
    }
    return [list $report $gain_errors $irr_errors]
}

# ".model NAME TYPE" with the parameters of a dict
proc modes::params_card {name type parameters} {
    set text ".model $name $type"
    dict for {parameter value} $parameters {
        append text "\n+ $parameter=[format %.8g $value]"
    }
    return $text
}

# An RC polyphase filter of ideal elements with the ports of if_ppf: every output of a stage
# takes R from its own phase and C from the next, in the order IP, QP, IN, QN
proc modes::ppf_subckt {name stages} {
    set lines [list ".subckt $name IP QP IN QN OIP OQP OIN OQN VSS"]
    set inputs {IP QP IN QN}
    set count [llength $stages]
    for {set k 1} {$k <= $count} {incr k} {
        lassign [lindex $stages $k-1] r c
        set outputs [expr {$k == $count ? {OIP OQP OIN OQN} : [lmap phase {1 2 3 4} {format S%d_%d $k $phase}]}]
        foreach phase {0 1 2 3} {
            set output [lindex $outputs $phase]
            lappend lines \
                [format "r%d_%d %s %s %.8g" $k $phase [lindex $inputs $phase] $output $r] \
                [format "c%d_%d %s %s %.8g" $k $phase [lindex $inputs [expr {($phase + 1) % 4}]] $output $c]
        }
        set inputs $outputs
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {modes::main} report]} {
        puts stderr "model_modes: $report"
        exit 1
    }
    puts [join $report \n]
}
