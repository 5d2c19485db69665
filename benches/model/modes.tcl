# Model bench of the two modes: the single mixer's model with the LO error and the IF path,
# run as mixer_iq and mixer_ir on the transistors' own decks and compared with them

source [file join [file dirname [info script]] run.tcl]
source [file join [file dirname [info script]] modes_fit.tcl]

namespace eval modes {
    variable root [pwd]
    # the Q model takes no RF termination and no LO input of its own: both stay in the I model
    variable open_ohm 1e12
    # lo_quadrature holds the LO at -6 dBm until period 8; its post reads periods 5 to 8
    variable lo_window [list [expr {5 / 22e9}] [expr {8 / 22e9}]]
    # three poles of 0.1 ns on the LO's envelope: the 44 GHz ripple falls under 1e-4 and the
    # envelope settles to 3e-3 in the 1 ns before the conversion window
    variable lo_tau 0.1e-9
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

# Fits every model of the modes at the run's corner and writes them, with their start-up files,
# to modes/iq_model and modes/ir_model in the run folder. Returns the report.
proc modes::fit {} {
    variable root
    variable open_ohm
    variable lo_window
    variable lo_tau

    set dir [bench::env SIGNOFF_DIR]
    set header [bench::env SIGNOFF_HEADER]
    set netlist [bench::env SIGNOFF_NETLIST]
    set init [file join [bench::env SPICE_USERINIT_DIR] .spiceinit]
    set corner [bench::env SIGNOFF_CORNER]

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

    # The LO error at the quads, from the LO path alone and, for mixer_ir, with that top's IF chain
    # at rest on VB_LO beside it. Its followers' sinks and the amplifier's tails move VB_LO and so
    # the LO drivers' tails: at ff_hot the phase error moves from -0.66 to -0.54 deg.
    set levels [fit::levels [measure::read_text [file join $dir blocks load.log]]]
    set v_c [expr {([dict get $levels v_cp] + [dict get $levels v_cn]) / 2}]
    set v_f [expr {([dict get $levels v_ifp] + [dict get $levels v_ifn]) / 2}]
    set if_chain [list \
        [format "vifc ifc 0 dc %.6g" $v_c] \
        "xefpi ifc ifc ifip ifin vb_lo vdd 0 ef_ppf" \
        "xefpq ifc ifc ifqp ifqn vb_lo vdd 0 ef_ppf" \
        [format "vifa ifa 0 dc %.6g" $v_f] \
        "xifamp ifa ifa ifa ifa ifap ifan vb_lo vdd 0 if_amp"]
    set text [measure::read_text [file join $root benches lo_quadrature.sp]]
    set error [dict create]
    foreach {top extra} [list iq {} ir $if_chain] {
        set folder [file join $dir modes lo_$top]
        file mkdir $folder
        bench::ngspice $folder lo_quadrature [modes::with_cells $text \
            [concat [list ".include $header" ".include $netlist"] $extra]]
        set lo [bench::post benches/post/lo_quadrature.tcl $folder]
        set data [measure::read_raw [file join $folder lo_quadrature.raw]]
        set columns [dict get $data columns]
        set slopes [dict create]
        dict for {quad pins} {i {v(qbip) v(qbin)} q {v(qbqp) v(qbqn)} single {v(qbsp) v(qbsn)}} {
            dict set slopes $quad [modes::crossing_slope [dict get $columns time] \
                [measure::difference $columns {*}$pins] {*}$lo_window]
        }
        dict set error $top [modes::lo_error $lo $slopes]
        foreach name {phase_err_deg swing_i_v swing_q_v swing_single_v} {
            lappend report [format "  lo mixer_%s %-14s %.6g" $top $name [dict get $lo $name]]
        }
        dict for {quad slope} $slopes {
            lappend report [format "  lo mixer_%s slope_%-8s %.6g V/ps" $top $quad [expr {1e-12 * $slope}]]
        }
        dict for {path values} [dict get $error $top] {
            lappend report "  lo mixer_$top $path path: [dict map {name value} $values {format %.6g $value}]"
        }
    }
    set envelope [dict create lo_tau $lo_tau]
    set quiet [dict create rf_r $open_ohm lo_r $open_ohm lo_c 0 idd 0]

    # mixer_iq: two models on one RF input, the shunt coil's own model between the pins
    set folder [file join $dir modes iq_model]
    modes::model_folder $folder $init [list $osdi]
    bench::write_file [file join $folder model.spice] [join [list \
        "* mixer_iq of the model at corner $corner" \
        [modes::card mixer_iq_i $card [dict merge $envelope [dict get $error iq i]]] \
        [modes::card mixer_iq_q $card [dict merge $quiet $envelope [dict get $error iq q]]] \
        ".subckt mixer_iq RFP RFN LOP LON IFIP IFIN IFQP IFQN IREF VDD VSS" \
        "xlrf RFP RFN VCM_RF VSS lrf" \
        "ni RFP RFN LOP LON IFIP IFIN IREF VDD VSS mixer_iq_i" \
        "nq RFP RFN LOP LON IFQP IFQN IREF_Q VDD VSS mixer_iq_q" \
        ".ends mixer_iq" ""] \n]

    # mixer_ir: the same two paths with their own followers, into the IF path's models
    lassign [modes::fit_ifpath $card] ifpath ifpath_report
    lappend report {*}$ifpath_report
    set folder [file join $dir modes ir_model]
    file mkdir $folder
    set compiled [file join $folder ifpath.osdi]
    if {[catch {exec -ignorestderr openvaf [file join $root model ifpath.va] -o $compiled} message]
            || ![file isfile $compiled]} {
        error "OpenVAF did not compile model/ifpath.va: $message"
    }
    modes::model_folder $folder $init [list $osdi $compiled]
    set followers [dict get $ifpath followers]
    bench::write_file [file join $folder model.spice] [join [list \
        "* mixer_ir of the model at corner $corner" \
        [modes::card mixer_ir_i $card [dict merge $envelope $followers [dict get $error ir i]]] \
        [modes::card mixer_ir_q $card [dict merge $quiet $envelope $followers [dict get $error ir q]]] \
        [modes::params_card if_amp_fit asapeak_ifamp [dict get $ifpath amp]] \
        [modes::params_card if_out_fit asapeak_follower [dict get $ifpath output]] \
        [modes::ppf_subckt if_ppf_fit [dict get $ifpath stages]] \
        ".subckt mixer_ir RFP RFN LOP LON IFP IFN IREF VDD VSS" \
        "xlrf RFP RFN VCM_RF VSS lrf" \
        "ni RFP RFN LOP LON FIP FIN IREF VDD VSS mixer_ir_i" \
        "nq RFP RFN LOP LON FQP FQN IREF_Q VDD VSS mixer_ir_q" \
        "xifppf FIP FQP FIN FQN OIP OQP OIN OQN VSS if_ppf_fit" \
        "namp OIP OIN OQP OQN AP AN VDD VSS if_amp_fit" \
        "nout AP AN IFP IFN VSS if_out_fit" \
        ".ends mixer_ir" ""] \n]
    return $report
}

# The IF path of mixer_ir from block runs: the I and Q followers (ef_ppf), the filter between
# their output resistance and the amplifier's inputs, and the amplifier with ef_out on its
# outputs, whose followers take the single mixer's fit. Returns {fitted report}, fitted a dict
# of followers, stages, amp and output.
proc modes::fit_ifpath {card} {
    set dir [bench::env SIGNOFF_DIR]
    set vt [expr {1.380649e-23 * ([bench::env SIGNOFF_TEMP] + 273.15) / 1.602176634e-19}]
    set blocks [file join $dir modes ir_blocks]
    file mkdir $blocks
    file copy -force [file join $dir blocks levels.spice] $blocks
    set report {}

    # followers
    set deck [bench::replace_line [bench::block_deck follower] \
        {xef inp inn ifp ifn vb_ef vdd 0 ef_out} {xef inp inn ifp ifn vb_lo vdd 0 ef_ppf}]
    bench::ngspice $blocks follower $deck
    lassign [bench::fit_follower $blocks $vt] a_ef ief ree
    set r_out [expr {$ree + $vt / $ief}]
    set followers [dict create a_ef $a_ef ief $ief ree $ree]

    # filter, at the followers' level
    set levels [fit::levels [measure::read_text [file join $dir blocks load.log]]]
    set v_f [expr {([dict get $levels v_ifp] + [dict get $levels v_ifn]) / 2}]
    bench::write_file [file join $blocks ifpath.spice] \
        [format ".param r_src=%.6g v_f=%.6g\n" $r_out $v_f]
    bench::ngspice $blocks ifppf [bench::block_deck ifppf]
    set passed [fit::read_table [file join $blocks ifppf_passed.dat]]
    set rejected [fit::read_table [file join $blocks ifppf_rejected.dat]]
    set freqs [dict get $passed frequency]
    set h_passed [modes::complex_column $passed v(oip)]
    set h_rejected [modes::complex_column $rejected v(oip)]
    set loads [modes::complex_column $passed load]
    lassign [modes::ppf_fit $freqs $h_passed $h_rejected $r_out $loads] stages ppf_error
    if {$ppf_error > 0.1} {
        error "the IF filter's stages miss its responses by [format %.1f [expr {100 * $ppf_error}]]%"
    }

    # amplifier
    set log [bench::ngspice $blocks ifamp [bench::block_deck ifamp]]
    set amp_levels [fit::levels $log]
    foreach name {v_out v_if} {
        if {![dict exists $amp_levels $name]} {
            error "the amplifier run gave no level $name"
        }
    }
    set table [fit::read_table [file join $blocks ifamp_ac.dat]]
    set amp_freqs [dict get $table frequency]
    lassign [modes::input_fit $amp_freqs [modes::complex_column $table y_in]] cc rb cb input_error
    lassign [modes::input_fit $amp_freqs [modes::complex_column $table y_dummy]] dcc drb dcb dummy_error
    set gains [modes::complex_column $table gain]
    # 0.5 A into each side, in antiphase, reads one side's impedance
    set table [fit::read_table [file join $blocks ifamp_z.dat]]
    lassign [modes::shunt_fit $amp_freqs [modes::complex_column $table z_out]] rl cl output_error
    lassign [modes::amp_gm $amp_freqs $gains $cc $rb $cb $rl $cl] gm gm_spread
    foreach {what value} [list input $input_error dummy $dummy_error output $output_error gain $gm_spread] {
        if {$value > 0.1} {
            error "the amplifier's $what fit misses by [format %.1f [expr {100 * $value}]]%"
        }
    }
    set itail [expr {([bench::env SIGNOFF_VDD] - [dict get $amp_levels v_out]) / $rl}]
    if {$itail <= 0} {
        error "the amplifier's outputs sit at or above the supply"
    }
    set amp [dict create cc $cc rb $rb cb $cb dcc $dcc drb $drb dcb $dcb gm $gm itail $itail rl $rl cl $cl]
    set output [dict create a_ef [dict get $card a_ef] ief [dict get $card ief] \
        ree [dict get $card ree] vcm [dict get $amp_levels v_if]]

    foreach {name value} [concat $followers [list r_out $r_out]] {
        lappend report [format "  fit ef_ppf %-6s %.6g" $name $value]
    }
    set k 0
    foreach stage $stages {
        incr k
        lassign $stage r c
        lappend report [format "  fit if_ppf stage %d: R %.1f ohm, C %.1f fF, pole %.3f GHz" \
            $k $r [expr {1e15 * $c}] [expr {1e-9 / (2 * acos(-1) * $r * $c)}]]
    }
    foreach {name value} $amp {
        lappend report [format "  fit if_amp %-6s %.6g" $name $value]
    }
    lappend report [format "  fit ef_out vcm    %.6g" [dict get $output vcm]]
    lappend report [format "  filter fit misses by %.2f%%; amplifier input by %.2f%%, dummy %.2f%%, output %.2f%%, gm spread %.2f%%" \
        [expr {100 * $ppf_error}] [expr {100 * $input_error}] [expr {100 * $dummy_error}] \
        [expr {100 * $output_error}] [expr {100 * $gm_spread}]]
    return [list [dict create followers $followers stages $stages amp $amp output $output] $report]
}

# The complex column {re im} of a table written with real(NAME) and imag(NAME)
proc modes::complex_column {table name} {
    foreach part {real imag} {
        if {![dict exists $table "${part}($name)"]} {
            error "the table has no column ${part}($name)"
        }
    }
    return [lmap re [dict get $table real($name)] im [dict get $table imag($name)] {list $re $im}]
}

# Runs a top's deck on the model of the run folder's modes/MODEL and on the transistors in
# modes/MIXER and returns both posts' figures as {model mixer}
proc modes::compare {top deck post model mixer} {
    set dir [bench::env SIGNOFF_DIR]
    set header [bench::env SIGNOFF_HEADER]
    set netlist [bench::env SIGNOFF_NETLIST]
    set folder [file join $dir modes $model]
    bench::ngspice $folder run [modes::with_cells $deck \
        [list ".include $header" ".include $netlist" ".include model.spice"]]
    set on_model [bench::post $post $folder]
    set folder [file join $dir modes $mixer]
    file mkdir $folder
    bench::write_file [file join $folder top.spice] [modes::top_spice $top]
    bench::ngspice $folder run [modes::with_cells $deck \
        [list ".include $header" ".include $netlist" ".include top.spice"]]
    return [list $on_model [bench::post $post $folder]]
}

proc modes::main {} {
    variable root

    set report [modes::fit]

    # mixer_iq
    set deck [measure::read_text [file join $root benches iq_conversion.sp]]
    lassign [modes::compare mixer_iq $deck benches/post/iq_conversion.tcl iq_model iq_mixer] on_model on_mixer
    set gain_errors {}
    foreach {name stem} {gain_i_db gain_i gain_q_db gain_q i_over_q_db i_over_q phase_error_deg phase} {
        set model [modes::figure $on_model $name "iq_conversion on the model"]
        set mixer [modes::figure $on_mixer $name "iq_conversion on the transistors"]
        set unit [expr {[string match *_deg $name] ? "deg" : "db"}]
        lappend report \
            [format "iq_model_%s_%s = %.6g" $stem $unit $model] \
            [format "iq_mixer_%s_%s = %.6g" $stem $unit $mixer] \
            [format "iq_%s_diff_%s = %.6g" $stem $unit [expr {$model - $mixer}]]
        if {[string match gain_* $name]} {
            lappend gain_errors [expr {$model - $mixer}]
        }
    }

    # mixer_ir
    set deck [modes::early_start [measure::read_text [file join $root benches image_rejection.sp]] 0.1e-9]
    lassign [modes::compare mixer_ir $deck benches/post/image_rejection.tcl ir_model ir_mixer] on_model on_mixer
    set irr_errors {}
    foreach stem {gain_24000 gain_24250 irr_24000 irr_24250} {
        set model [modes::figure $on_model ${stem}_db "image_rejection on the model"]
        set mixer [modes::figure $on_mixer ${stem}_db "image_rejection on the transistors"]
        lappend report \
            [format "ir_model_%s_db = %.6g" $stem $model] \
            [format "ir_mixer_%s_db = %.6g" $stem $mixer] \
            [format "ir_%s_diff_db = %.6g" $stem [expr {$model - $mixer}]]
        if {[string match gain_* $stem]} {
            lappend gain_errors [expr {$model - $mixer}]
        } else {
            lappend irr_errors [expr {$model - $mixer}]
        }
    }

    lappend report \
        [format "gain_err_db = %.6g" [modes::worst $gain_errors]] \
        [format "irr_err_db = %.6g" [modes::worst $irr_errors]]
    return $report
}

# The deck with the start of its saved record moved earlier by lead seconds. The image bench's post
# reads a window that begins exactly at the deck's start, and ngspice saves from the first step at
# or after it, so a run whose steps miss the start by a fraction of a step leaves the window
# short. Both runs get the same deck.
proc modes::early_start {text lead} {
    set out {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.tran\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> step stop start rest]} {
            incr found
            set seconds [modes::seconds $start]
            set line [format ".tran %s %s %.6g%s" $step $stop [expr {max(0.0, $seconds - $lead)}] $rest]
        }
        lappend out $line
    }
    if {$found != 1} {
        error "the deck holds $found .tran lines with a start, not one"
    }
    return [join $out \n]
}

# A SPICE time such as 1.5n or 2e-9 in seconds
proc modes::seconds {text} {
    if {![regexp -nocase {^([-+0-9.eE]+?)(f|p|n|u|m)?s?$} $text -> number scale]} {
        error "not a time: '$text'"
    }
    if {![string is double -strict $number]} {
        error "not a time: '$text'"
    }
    set factor [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0} [string tolower $scale]]
    return [expr {$number * $factor}]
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

# run as the bench, or with "fit" to fit and write the models alone (make image-records)
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {$::argv eq "fit"} {
            modes::fit
        } elseif {$::argv eq ""} {
            modes::main
        } else {
            error "usage: tclsh benches/model/modes.tcl ?fit?"
        }
    } report]} {
        puts stderr "model_modes: $report"
        exit 1
    }
    puts [join $report \n]
}
