# Records of the fitted model at every corner (make model-records)
# Usage: tclsh benches/model/records.tcl RECORDS DOC

source [file join [file dirname [info script]] run.tcl]

namespace eval records {
    variable sweep {}
    for {set level -40} {$level <= 0} {incr level 2} {
        lappend sweep $level
    }
}

proc records::dbm {amplitude} {
    # power of a differential amplitude into the 100 ohm load
    return [expr {10 * log10($amplitude * $amplitude / 200.0 / 1e-3)}]
}

proc records::corner {sim out corner} {
    variable sweep
    set run [file join $sim spec model $corner]
    set header [file join $run header.spice]
    set netlist [file join $run cells.spice]
    foreach path [list $header $netlist [file join $run model model.spice] \
            [file join $run model .spiceinit] [file join $run mixer top.spice]] {
        if {![file isfile $path]} {
            error "the model run at $corner left no $path"
        }
    }
    set model [file join $out $corner model]
    set mixer [file join $out $corner mixer]
    file mkdir $model $mixer
    foreach name {model.spice .spiceinit} {
        file copy -force [file join $run model $name] [file join $model $name]
    }
    file copy -force [file join $run mixer top.spice] [file join $mixer top.spice]
    # the model's start-up file also loads the kit's models, which the mixer runs need too
    file copy -force [file join $run model .spiceinit] [file join $mixer .spiceinit]
    # the conversion post script reads the supply from the environment, as under signoff
    if {![regexp -line {^\.param vdd=(\S+)$} [measure::read_text $header] -> vdd]} {
        error "no supply in $header"
    }
    set ::env(SIGNOFF_VDD) $vdd
    set on_model [list ".include $header" ".include model.spice"]
    set on_mixer [list ".include $header" ".include $netlist" ".include top.spice"]
    set root $bench::root

    # single tone on the model, the conversion bench with its RF level replaced
    set conversion [bench::mixer_deck [file join $root benches conversion.sp] $on_model]
    set lines {}
    foreach level $sweep {
        bench::ngspice $model single [bench::replace_line $conversion {.param rf_dbm=-30} ".param rf_dbm=$level"]
        set figures [bench::post benches/post/conversion.tcl $model]
        set out_amplitude [expr {[dict get $figures if_out_mv] / 1e3}]
        lappend lines [format "%g %.4f %.4f" $level [records::dbm $out_amplitude] [dict get $figures gain_db]]
    }
    bench::write_file [file join $out $corner single.dat] "# pin_dbm pout_dbm gain_db (model, single tone)\n[join $lines \n]\n"
    set single $lines

    # two tones on the model
    set twotone [bench::mixer_deck [file join $bench::here twotone.sp] $on_model]
    set lines {}
    foreach level $sweep {
        bench::write_file [file join $model tone.spice] ".param tone_dbm=$level\n"
        bench::ngspice $model twotone $twotone
        set data [measure::read_raw [file join $model twotone.raw]]
        set columns [dict get $data columns]
        set time [dict get $columns time]
        set filtered [dict get $columns v(ifm)]
        set if [measure::difference $columns v(ifp) v(ifn)]
        set rf [measure::difference $columns v(rfp) v(rfn)]
        set tones {}
        foreach f {2.000e9 2.010e9 1.990e9 2.020e9} {
            lappend tones [lindex [measure::fourier $time $filtered $f 1 10e-9 110e-9] 0]
        }
        lassign [fit::two_tone $level {*}$tones] fundamental im3 iip3
        # output powers at the load: the measurement filter's loss taken out with the tone's
        set tone [lindex [measure::fourier $time $if 2.000e9 1 10e-9 110e-9] 0]
        set loss [expr {[lindex $tones 0] / $tone}]
        set pin_amplitude [lindex [measure::fourier $time $rf 24.000e9 1 10e-9 110e-9] 0]
        lappend lines [format "%g %.4f %.4f %.4f %.4f" $level [records::dbm $tone] \
            [records::dbm [expr {$im3 / $loss}]] [expr {20 * log10($tone / $pin_amplitude)}] $iip3]
    }
    bench::write_file [file join $out $corner twotone.dat] \
        "# pin_dbm_per_tone tone_dbm im3_dbm gain_db iip3_dbm (model, two tones)\n[join $lines \n]\n"
    set two $lines

    # IF response, quad steered
    set ifresp [file join $bench::here ifresp.sp]
    bench::ngspice $model ifresp [bench::mixer_deck $ifresp $on_model]
    bench::ngspice $mixer ifresp [bench::mixer_deck $ifresp $on_mixer]
    set curves {}
    foreach folder [list $model $mixer] {
        set table [fit::read_table [file join $folder ifresp.dat]]
        lappend curves [list [dict get $table frequency] [dict get $table gain_db]]
    }
    lassign $curves model_curve mixer_curve
    set lines {}
    foreach f [lindex $model_curve 0] gm [lindex $model_curve 1] gt [lindex $mixer_curve 1] {
        lappend lines [format "%.6g %.4f %.4f" $f $gm $gt]
    }
    bench::write_file [file join $out $corner ifresp.dat] \
        "# freq_hz model_gain_db transistors_gain_db (quad steered)\n[join $lines \n]\n"

    # the transistors' compression steps at this corner
    set steps {}
    set log [file join $sim spec compression $corner post.log]
    foreach line [split [measure::read_text $log] \n] {
        if {[regexp {step\s+(\S+)\s+dBm\s+gain\s+(\S+)\s+dB} $line -> pin gain]} {
            lappend steps "$pin $gain"
        }
    }
    if {[llength $steps] == 0} {
        error "no compression steps in $log"
    }
    bench::write_file [file join $out $corner compression.dat] \
        "# pin_dbm gain_db (transistors, extracted core, compression bench)\n[join $steps \n]\n"

    return [list $single $two [list $model_curve $mixer_curve] $steps]
}

# 3 dB bandwidth and peaking of a response, as the ifbw bench reads them: the last fall through
# 3 dB under the first point, interpolated in log frequency
proc records::bandwidth {freqs gains} {
    set low [lindex $gains 0]
    set top [tcl::mathfunc::max {*}$gains]
    set edge {}
    for {set k 1} {$k < [llength $gains]} {incr k} {
        set g0 [lindex $gains [expr {$k - 1}]]
        set g1 [lindex $gains $k]
        if {$g0 >= $low - 3 && $g1 < $low - 3} {
            set f0 [lindex $freqs [expr {$k - 1}]]
            set f1 [lindex $freqs $k]
            set share [expr {($g0 - ($low - 3)) / ($g0 - $g1)}]
            set edge [expr {$f0 * pow($f1 / $f0, $share)}]
        }
    }
    if {$edge eq ""} {
        error "the response never falls 3 dB"
    }
    return [list [expr {$edge / 1e9}] [expr {$top - $low}]]
}

# input level where the gain has fallen 1 dB from its first value; {} when it never does
proc records::compression_point {rows} {
    set first [lindex $rows 0 1]
    set previous {}
    foreach row $rows {
        lassign $row pin gain
        if {$gain <= $first - 1} {
            if {$previous eq ""} {
                return $pin
            }
            lassign $previous p0 g0
            return [expr {$p0 + ($pin - $p0) * ($first - 1 - $g0) / ($gain - $g0)}]
        }
        set previous [list $pin $gain]
    }
    return {}
}

proc records::main {out doc} {
    set out [file normalize $out]
    set sim [file join $out sim]
    set corners {}
    foreach path [lsort [glob -nocomplain -directory [file join $sim spec model] -type d *]] {
        lappend corners [file tail $path]
    }
    if {[llength $corners] == 0} {
        error "no model runs under $sim"
    }
    set commit [string trim [exec git rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git status --porcelain -- cells layout model benches]] ne "" ? " (with changes not committed)" : ""}]
    set text "# Model records\n\nGenerated by benches/model/records.tcl (make model-records) at commit $commit$dirty;\ndo not edit.\n"
    append text "\nEach corner's model is the one that the model bench fitted there from the block runs on the\nextracted core (`signoff sim signoff/mixer.toml model compression`, run by the same target).\nModel figures come from the fitted Verilog-A model; transistor figures from the whole mixer with\nits extracted core.\n"
    set summary {}
    foreach corner $corners {
        lassign [records::corner $sim $out $corner] single two curves steps
        set single_rows [lmap line $single {lrange $line 0 2}]
        set model_p1db [records::compression_point [lmap row $single_rows {list [lindex $row 0] [lindex $row 2]}]]
        set mixer_p1db [records::compression_point $steps]
        lassign [lindex $curves 0] freqs model_gain
        lassign [lindex $curves 1] freqs mixer_gain
        lassign [records::bandwidth $freqs $model_gain] model_bw model_peak
        lassign [records::bandwidth $freqs $mixer_gain] mixer_bw mixer_peak
        set low_iip3 [lindex [lindex $two 0] 4]
        lappend summary [list $corner $model_p1db $mixer_p1db $low_iip3 $model_bw $mixer_bw $model_peak $mixer_peak]

        append text "\n## $corner\n\nSingle tone on the model, and two tones of the given level each.\n\n"
        append text "| P_in (dBm) | P_out (dBm) | gain (dB) | two-tone: tone out (dBm) | IM3 out (dBm) | IIP3 (dBm) |\n|---|---|---|---|---|---|\n"
        foreach s $single t $two {
            lassign $s pin pout gain
            lassign $t tpin tone im3 tgain iip3
            append text [format "| %g | %.2f | %.2f | %.2f | %.2f | %.2f |\n" $pin $pout $gain $tone $im3 $iip3]
        }
    }
    append text "\n## Fitted parameters\n\nAs the model bench printed them in the same run, SI units.\n\n"
    set fits [dict create]
    foreach corner $corners {
        set log [file join $sim spec model $corner command.log]
        foreach line [split [measure::read_text $log] \n] {
            if {[regexp {^\s+fit\s+(\w+)\s+(\S+)$} $line -> name value]} {
                dict set fits $name $corner $value
            } elseif {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
                dict set fits "= $name" $corner $value
            }
        }
    }
    if {[dict size $fits] == 0} {
        error "no fitted parameters in the model runs' logs"
    }
    append text "| parameter | [join $corners { | }] |\n|[string repeat ---| [expr {[llength $corners] + 1}]]\n"
    dict for {name by_corner} $fits {
        set label [expr {[string match "= *" $name] ? "[string range $name 2 end] (figure)" : $name}]
        append text "| $label | [join [lmap corner $corners {
            expr {[dict exists $by_corner $corner] ? [format %.4g [dict get $by_corner $corner]] : "-"}
        }] { | }] |\n"
    }
    append text "\n## Summary\n\nP1dB is where the gain has fallen 1 dB from its value at the lowest level (model: -40 dBm;\ntransistors: the compression bench's first step, -24 dBm). IIP3 is the model's at -40 dBm a\ntone. Bandwidth and peaking are read from the steered IF response as the ifbw bench reads them,\nat the corner's own temperature only.\n\n"
    append text "| corner | P1dB model (dBm) | P1dB transistors (dBm) | IIP3 model (dBm) | IF bandwidth model (GHz) | IF bandwidth transistors (GHz) | peaking model (dB) | peaking transistors (dB) |\n|---|---|---|---|---|---|---|---|\n"
    foreach row $summary {
        lassign $row corner mp tp iip3 mbw tbw mpk tpk
        set mp [expr {$mp eq "" ? "over 0" : [format %.2f $mp]}]
        set tp [expr {$tp eq "" ? "over 0" : [format %.2f $tp]}]
        append text [format "| %s | %s | %s | %.2f | %.2f | %.2f | %.3f | %.3f |\n" $corner $mp $tp $iip3 $mbw $tbw $mpk $tpk]
    }
    bench::write_file $doc $text
    bench::write_file [file join $out done] "$commit\n"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/model/records.tcl RECORDS DOC"
        exit 2
    }
    if {[catch {records::main {*}$argv} message]} {
        puts stderr "records: $message"
        exit 1
    }
}
