# Model bench: fit, compile, two-tone, and gain against the whole mixer

source [file join [file dirname [info script]] .. post measure.tcl]
source [file join [file dirname [info script]] fit.tcl]

namespace eval bench {
    variable root [pwd]
    variable here [file normalize [file dirname [info script]]]
    variable pi [expr {acos(-1)}]
    # the benches' sources: RF -30 dBm, LO -6 dBm, 100 ohm differential
    variable lo_dbm -6.0
    # two-tone levels a tone, 10 dB apart and over 20 dB under the mixer's P1dB; from -30 to
    # -20 dBm the IM3 slope is already 3.1 at tt
    variable tone_levels {-40 -30}
    # the load is fitted over the IF band and a little past it
    variable load_band {100e6 12e9}
}

proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# A deck from benches/model with the run's header and netlist in place of its placeholders
proc bench::block_deck {name} {
    variable here
    set text [measure::read_text [file join $here $name.sp]]
    set text [bench::replace_line $text {.include header.spice} ".include [bench::env SIGNOFF_HEADER]"]
    return [bench::replace_line $text {.include cells.spice} ".include [bench::env SIGNOFF_NETLIST]"]
}

# A whole-mixer deck with its .include of cells/mixer.sp replaced by the given lines
proc bench::mixer_deck {path lines} {
    return [bench::replace_lines [measure::read_text $path] \
        {^\.include\s+\S*cells/mixer\.sp\s*$} $lines "$path includes cells/mixer.sp"]
}

proc bench::replace_line {text old new} {
    return [bench::replace_lines $text "^\\s*[regsub -all {\W} $old {\\&}]\\s*\$" [list $new] "deck holds '$old'"]
}

# Replaces the one line that matches pattern by lines; any other count fails
proc bench::replace_lines {text pattern lines what} {
    set out {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp -- $pattern $line]} {
            lappend out {*}$lines
            incr found
        } else {
            lappend out $line
        }
    }
    if {$found != 1} {
        error "$what $found times, not once"
    }
    return [join $out \n]
}

proc bench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs one deck in its folder; any ngspice error fails the bench. Returns the log.
proc bench::ngspice {folder name text} {
    bench::write_file [file join $folder $name.sp] $text
    set log [file join $folder $name.log]
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b "$2.sp" > "$2.log" 2>&1} sh $folder $name} message]
    set output [expr {[file isfile $log] ? [measure::read_text $log] : ""}]
    if {$status} {
        error "ngspice stopped on $name.sp: $message\n[join [lrange [split $output \n] end-15 end] \n]"
    }
    foreach pattern {{^Error} {[Ss]imulation interrupted} {[Tt]imestep too small} {aborted}
            {[Ee]rror on line} {no such parameter} {[Uu]nknown (model|parameter|subckt)}} {
        foreach line [split $output \n] {
            if {[regexp -- $pattern $line]} {
                error "ngspice reports on $name.sp: [string trim $line]"
            }
        }
    }
    return $output
}

# Runs a conversion post script on a folder's record and returns its figures as a dict
proc bench::post {script folder} {
    variable root
    set output [exec env SIGNOFF_DIR=$folder tclsh [file join $root $script]]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc bench::complex_divide {ar ai br bi} {
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by a zero phasor"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc bench::phasor {amplitude degrees} {
    variable pi
    set radians [expr {$degrees * $pi / 180.0}]
    return [list [expr {$amplitude * cos($radians)}] [expr {$amplitude * sin($radians)}]]
}

# Gain, sink current and emitter resistance of the followers from the follower run's tables in
# folder: a_ef into an open output, I_EF from the swing limit into 100 ohm, and r_EE the output
# resistance less V_T / I_EF. Returns {a_ef ief ree}.
proc bench::fit_follower {folder vt} {
    set table [fit::read_table [file join $folder follower_ac.dat]]
    set a_ef [expr {hypot([dict get $table real(ac2.g_open)], [dict get $table imag(ac2.g_open)])}]
    set g_load [expr {hypot([dict get $table real(ac1.g_load)], [dict get $table imag(ac1.g_load)])}]
    set r_out [expr {50.0 * ($a_ef / $g_load - 1)}]
    set table [fit::read_table [file join $folder follower_dc.dat]]
    set sweep [dict get $table v-sweep]
    set vout [dict get $table vout]
    set count [llength $vout]
    if {$count < 20} {
        error "the followers' static transfer has $count points"
    }
    # at both ends of the sweep one follower is off and the other's sink sets the swing
    foreach {first second} [list 0 1 [expr {$count - 1}] [expr {$count - 2}]] {
        set slope [expr {([lindex $vout $first] - [lindex $vout $second])
            / ([lindex $sweep $first] - [lindex $sweep $second])}]
        if {abs($slope) > 0.05 * $g_load} {
            error "the followers' static transfer does not reach its limit (slope $slope at the end)"
        }
    }
    set ief [expr {([lindex $vout end] - [lindex $vout 0]) / 2 / 100.0}]
    set ree [expr {$r_out - $vt / $ief}]
    if {$ief <= 0 || $ree < 0} {
        error "follower fit out of range: sink current $ief A, emitter resistance $ree ohm"
    }
    return [list $a_ef $ief $ree]
}

proc bench::main {} {
    variable root
    variable here
    variable pi
    variable lo_dbm
    variable tone_levels
    variable load_band

    set dir [bench::env SIGNOFF_DIR]
    set temp [bench::env SIGNOFF_TEMP]
    set vt [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    set init [file join [bench::env SPICE_USERINIT_DIR] .spiceinit]
    if {![file isfile $init]} {
        error "no ngspice start-up file in SPICE_USERINIT_DIR: $init"
    }
    set blocks [file join $dir blocks]
    set mixer [file join $dir mixer]
    set model [file join $dir model]
    foreach folder [list $blocks $mixer $model] {
        file mkdir $folder
    }
    set report {}

    # the load and the operating levels
    set log [bench::ngspice $blocks load [bench::block_deck load]]
    set levels [fit::levels $log]
    foreach name {v_cp v_cn v_tp v_tn v_ifp v_ifn v_iref v_rfcm v_locm quad_ma supply_ma} {
        if {![dict exists $levels $name]} {
            error "the load run gave no level $name"
        }
    }
    bench::write_file [file join $blocks levels.spice] [format ".param %s\n" [join [lmap name {v_cp v_cn v_tp v_tn} {
        format "%s=%.6g" $name [dict get $levels $name]
    }] " "]]
    set table [fit::read_table [file join $blocks load.dat]]
    set freqs {}
    set zres {}
    set zims {}
    foreach f [dict get $table frequency] zr [dict get $table real(v(cp)-v(cn))] \
            zi [dict get $table imag(v(cp)-v(cn))] {
        if {$f >= [lindex $load_band 0] && $f <= [lindex $load_band 1]} {
            lappend freqs $f
            lappend zres $zr
            lappend zims $zi
        }
    }
    lassign [fit::load_rlc $freqs $zres $zims] rl lp cl load_error
    if {$load_error > 0.1} {
        error "R_L, L_P and C_L miss the load's impedance by [format %.1f [expr {100 * $load_error}]]%"
    }

    # the pair
    bench::ngspice $blocks pair [bench::block_deck pair]
    set table [fit::read_table [file join $blocks pair_ac.dat]]
    set g1 [expr {hypot([dict get $table real(gm)], [dict get $table imag(gm)])}]
    set yr [dict get $table real(yin)]
    set yi [dict get $table imag(yin)]
    if {$yr <= 0 || $yi < 0} {
        error "the RF input is not a resistance with capacitance across (Y = $yr + j $yi)"
    }
    set rf_r [expr {1.0 / $yr}]
    set rf_c [expr {$yi / (2 * $pi * 24e9)}]

    # the path's third order, from the collectors' IF tone against the RF level
    bench::ngspice $blocks path [bench::block_deck path]
    set data [measure::read_raw [file join $blocks path.raw]]
    set columns [dict get $data columns]
    lassign [fit::level_steps [dict get $columns time] [dict get $columns v(amp)] \
        [measure::difference $columns v(rfp) v(rfn)] [measure::difference $columns v(cp) v(cn)] \
        24e9 2e9 0.5e-9] amplitudes fundamentals
    if {[llength $amplitudes] != 7} {
        error "the path run gave [llength $amplitudes] levels, not 7"
    }
    lassign [fit::odd_compression $amplitudes $fundamentals] a1 a3
    if {$a1 <= 0} {
        error "the path's gain is not positive: $a1"
    }
    if {$a3 > 0} {
        error "the path's IF tone expands with level (a3 = $a3)"
    }
    # the collectors' gain holds the switching and the load, which the model applies after g1
    set g3 [expr {-$a3 * $g1 / $a1}]

    # the followers
    bench::ngspice $blocks follower [bench::block_deck follower]
    lassign [bench::fit_follower $blocks $vt] a_ef ief ree

    # the switching quad
    bench::ngspice $blocks switching [bench::block_deck switching]
    set data [measure::read_raw [file join $blocks switching.raw]]
    set columns [dict get $data columns]
    set time [dict get $columns time]
    set t1 [lindex $time end]
    set t0 [expr {$t1 - 1e-9}]
    set v_rf [lindex [measure::fourier $time [measure::difference $columns v(rfp) v(rfn)] 24e9 1 $t0 $t1] 0]
    set i_if [lindex [measure::fourier $time [measure::difference $columns i(vcn) i(vcp)] 2e9 1 $t0 $t1] 0]
    set v_qb [lindex [measure::fourier $time [measure::difference $columns v(qbp) v(qbn)] 22e9 1 $t0 $t1] 0]
    lassign [measure::fourier $time [measure::difference $columns v(lop) v(lon)] 22e9 1 $t0 $t1] v_lo v_lo_phase
    set ratio [expr {$i_if / ($g1 * $v_rf)}]
    set drive [fit::switching_ratio $ratio]
    set v_sw [expr {$v_qb / $drive}]
    set iee [expr {[dict get $levels quad_ma] / 2e3}]
    set re [expr {($v_sw - 2 * $vt) / $iee}]
    if {$re < 0} {
        error "the quad switches more sharply than 2 V_T allows (V_sw $v_sw V)"
    }
    set a_lo [expr {$v_qb / $v_lo}]
    # LO input impedance from the pin voltage and the source's EMF, E sin(w t)
    set emf [expr {sqrt(800e-3 * pow(10, $lo_dbm / 10.0))}]
    lassign [bench::phasor $v_lo $v_lo_phase] vr vi
    lassign [bench::phasor $emf -90.0] er ei
    lassign [bench::complex_divide $vr $vi [expr {$er - $vr}] [expr {$ei - $vi}]] zr zi
    lassign [bench::complex_divide 1.0 0.0 [expr {100 * $zr}] [expr {100 * $zi}]] gr gi
    if {$gr <= 0 || $gi < 0} {
        error "the LO input is not a resistance with capacitance across (Y = $gr + j $gi)"
    }
    set lo_r [expr {1.0 / $gr}]
    set lo_c [expr {$gi / (2 * $pi * 22e9)}]

    set fitted [list \
        rf_r $rf_r rf_c $rf_c rf_vcm [dict get $levels v_rfcm] \
        lo_r $lo_r lo_c $lo_c lo_vcm [dict get $levels v_locm] \
        g1 $g1 g3 $g3 a_lo $a_lo iee $iee re $re rl $rl lp $lp cl $cl \
        a_ef $a_ef ief $ief ree $ree \
        if_vcm [expr {([dict get $levels v_ifp] + [dict get $levels v_ifn]) / 2}] \
        idd [expr {[dict get $levels supply_ma] / 1e3 - 100e-6}] \
        iref_v [dict get $levels v_iref] iref_i 100e-6]

    # the model: compiled here, loaded before the netlist is read
    set osdi [file join $model mixer.osdi]
    if {[catch {exec -ignorestderr openvaf [file join $root model mixer.va] -o $osdi} message] || ![file isfile $osdi]} {
        error "OpenVAF did not compile model/mixer.va: $message"
    }
    bench::write_file [file join $model .spiceinit] "[measure::read_text $init]\nosdi $osdi\n"
    set card ".model mixer_fit asapeak_mixer"
    foreach {name value} $fitted {
        append card "\n+ $name=[format %.8g $value]"
    }
    bench::write_file [file join $model model.spice] [join [list \
        "* model/mixer.va with its parameters fitted at corner [bench::env SIGNOFF_CORNER]" \
        $card \
        ".subckt mixer RFP RFN LOP LON IFP IFN IREF VDD VSS" \
        "ndut RFP RFN LOP LON IFP IFN IREF VDD VSS mixer_fit" \
        ".ends mixer" ""] \n]

    # conversion gain: the same bench on the model and on the whole mixer
    set conversion [file join $root benches conversion.sp]
    bench::ngspice $model conversion [bench::mixer_deck $conversion [list \
        ".include [bench::env SIGNOFF_HEADER]" ".include model.spice"]]
    set model_gain [dict get [bench::post benches/post/conversion.tcl $model] gain_db]

    set top [measure::read_text [file join $root cells mixer.sp]]
    # the top level alone: its leaf cells come from the netlist
    set top [join [lmap line [split $top \n] {
        if {[regexp -nocase {^\s*\.include} $line]} continue
        set line
    }] \n]
    bench::write_file [file join $mixer top.spice] $top
    bench::ngspice $mixer conversion [bench::mixer_deck $conversion [list \
        ".include [bench::env SIGNOFF_HEADER]" ".include [bench::env SIGNOFF_NETLIST]" ".include top.spice"]]
    set mixer_gain [dict get [bench::post benches/post/conversion.tcl $mixer] gain_db]

    # two-tone on the model
    set twotone [file join $here twotone.sp]
    set results {}
    foreach level $tone_levels {
        bench::write_file [file join $model tone.spice] ".param tone_dbm=$level\n"
        bench::ngspice $model twotone [bench::mixer_deck $twotone [list \
            ".include [bench::env SIGNOFF_HEADER]" ".include model.spice"]]
        set data [measure::read_raw [file join $model twotone.raw]]
        set columns [dict get $data columns]
        set time [dict get $columns time]
        set if [dict get $columns v(ifm)]
        set tones {}
        foreach f {2.000e9 2.010e9 1.990e9 2.020e9} {
            lappend tones [lindex [measure::fourier $time $if $f 1 10e-9 110e-9] 0]
        }
        lassign [fit::two_tone $level {*}$tones] fundamental im3 iip3
        lappend results [list $level $fundamental $im3 $iip3]
    }
    lassign [lindex $results 0] low_level low_fund low_im3 low_iip3
    lassign [lindex $results 1] high_level high_fund high_im3 high_iip3
    set slope [fit::im3_slope $low_fund $low_im3 $high_fund $high_im3]
    if {$slope < 2.7 || $slope > 3.3} {
        error "IM3 rises [format %.2f $slope] dB a dB of fundamental, not 3: the levels are not small-signal"
    }

    foreach {name value} $fitted {
        lappend report [format "  fit %-7s %.6g" $name $value]
    }
    set first [expr {[lindex $fundamentals 0] / [lindex $amplitudes 0]}]
    foreach amplitude $amplitudes fundamental $fundamentals {
        lappend report [format "  path %.1f mV at the pins: collectors' gain %+.4f dB from the first level's" \
            [expr {1e3 * $amplitude}] [expr {20 * log10($fundamental / $amplitude / $first)}]]
    }
    lappend report [format "  path cubic a3/a1 %.4g /V^2" [expr {$a3 / $a1}]]
    lappend report [format "  load fit misses by %.2f%%, switching ratio %.4f (2/pi %.4f), V_sw %.1f mV" \
        [expr {100 * $load_error}] $ratio [expr {2 / $pi}] [expr {1e3 * $v_sw}]]
    foreach result $results {
        lassign $result level fundamental im3 iip3
        lappend report [format "  two-tone %g dBm a tone: IF tone %.2f dBV, IM3 %.2f dBV, IIP3 %.2f dBm" \
            $level [expr {20 * log10($fundamental)}] [expr {20 * log10($im3)}] $iip3]
    }
    lappend report \
        [format "g1_ms = %.6g" [expr {1e3 * $g1}]] \
        [format "vsw_mv = %.6g" [expr {1e3 * $v_sw}]] \
        [format "lo_qb_mv = %.6g" [expr {1e3 * $v_qb}]] \
        [format "rl_ohm = %.6g" $rl] \
        [format "a_ef = %.6g" $a_ef] \
        [format "im3_slope = %.6g" $slope] \
        [format "model_gain_db = %.6g" $model_gain] \
        [format "mixer_gain_db = %.6g" $mixer_gain] \
        [format "gain_err_db = %.6g" [expr {$model_gain - $mixer_gain}]] \
        [format "iip3_dbm = %.6g" [expr {min($low_iip3, $high_iip3)}]]
    return $report
}

# run as the bench; sourced by the tests, it only defines the procedures
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main} report]} {
        puts stderr "model: $report"
        exit 1
    }
    puts [join $report \n]
}
