# Image rejection of the image-reject mixer's model over the band at every corner (make image-records)
# Usage: tclsh benches/model/image_records.tcl RECORDS DOC

source [file join [file dirname [info script]] modes.tcl]

namespace eval image_records {
    # wanted tones on a 50 MHz grid, so a 20 ns window holds whole periods of every tone and IF
    variable wanted {}
    for {set k 0} {$k <= 9} {incr k} {
        lappend wanted [expr {23.90e9 + $k * 50e6}]
    }
    variable lo 22e9
    variable tone_dbm -40
    variable settle 1.5e-9
    variable window 20e-9
    # 0.5 ps steps: at 2 ps the model's image rejection reads up to 4 dB low
    variable step 0.5e-12
}

# A deck of the model of mixer_ir with one tone a frequency, each at tone_dbm available from the
# 100 ohm source, and the LO at -6 dBm
proc image_records::deck {header netlist freqs} {
    variable lo
    variable tone_dbm
    variable settle
    variable window
    variable step
    set lines [list \
        "* image-reject mixer model, [llength $freqs] tones at $tone_dbm dBm each" \
        ".include $header" ".include $netlist" ".include model.spice" \
        ".param tone_emf=\{sqrt(800*1e-3*pwr(10, $tone_dbm/10))\}" \
        ".param lo_emf=\{sqrt(800*1e-3*pwr(10, -0.6))\}" \
        "vvdd vdd 0 \{vdd\}" "iref vdd iref 100u"]
    set node rfs_p
    set k 0
    foreach f $freqs {
        incr k
        set next [expr {$k == [llength $freqs] ? "rfs_n" : "rfs_$k"}]
        lappend lines [format "vtone%d %s %s dc 0 sin(0 {tone_emf} %.6g)" $k $node $next $f]
        set node $next
    }
    lappend lines \
        "rrfp rfs_p rfp 50" "rrfn rfs_n rfn 50" \
        [format "vlo los_p los_n dc 0 sin(0 {lo_emf} %.6g)" $lo] \
        "rlop los_p lop 50" "rlon los_n lon 50" \
        "xdut rfp rfn lop lon ifp ifn iref vdd 0 mixer_ir" \
        "rif ifp ifn 100" \
        [format ".tran %g %g %g %g" $step [expr {$settle + $window}] [expr {0.9 * $settle}] $step] \
        ".control" "run" "set filetype=ascii" "write sweep.raw v(rfp) v(rfn) v(ifp) v(ifn)" ".endc" ".end" ""
    return [join $lines \n]
}

# Gain of each tone, IF amplitude over the tone's amplitude at the pins, in dB
proc image_records::gains {path freqs} {
    variable lo
    variable window
    set data [measure::read_raw $path]
    set columns [dict get $data columns]
    set time [dict get $columns time]
    set t1 [lindex $time end]
    set t0 [expr {$t1 - $window}]
    set rf [measure::difference $columns v(rfp) v(rfn)]
    set if [measure::difference $columns v(ifp) v(ifn)]
    set gains {}
    foreach f $freqs {
        set pin [lindex [measure::fourier $time $rf $f 1 $t0 $t1] 0]
        set out [lindex [measure::fourier $time $if [expr {abs($f - $lo)}] 1 $t0 $t1] 0]
        if {$pin <= 0 || $out <= 0} {
            error "no [expr {$f / 1e9}] GHz tone in $path"
        }
        lappend gains [expr {20 * log10($out / $pin)}]
    }
    return $gains
}

# The sweep at one corner, on the model that model_modes fitted there. Returns rows of
# {rf_ghz gain_db image_gain_db irr_db}.
proc image_records::corner {sim out corner} {
    variable wanted
    variable lo
    set run [file join $sim spec model_modes $corner]
    set header [file join $run header.spice]
    set netlist [file join $run cells.spice]
    foreach path [list $header $netlist [file join $run modes ir_model model.spice] \
            [file join $run modes ir_model .spiceinit]] {
        if {![file isfile $path]} {
            error "the model_modes run at $corner left no $path"
        }
    }
    set folder [file join $out $corner]
    file mkdir $folder
    foreach name {model.spice .spiceinit} {
        file copy -force [file join $run modes ir_model $name] [file join $folder $name]
    }
    set images [lmap f $wanted {expr {2 * $lo - $f}}]
    bench::ngspice $folder wanted [image_records::deck $header $netlist $wanted]
    set gains [image_records::gains [file join $folder sweep.raw] $wanted]
    bench::ngspice $folder image [image_records::deck $header $netlist $images]
    set image_gains [image_records::gains [file join $folder sweep.raw] $images]
    set rows {}
    foreach f $wanted gain $gains image $image_gains {
        lappend rows [list [expr {$f / 1e9}] $gain $image [expr {$gain - $image}]]
    }
    return $rows
}

# The bench's own figures at one corner, model and transistors, from its log
proc image_records::bench_figures {sim corner} {
    set log [file join $sim spec model_modes $corner command.log]
    set figures [dict create]
    foreach line [split [measure::read_text $log] \n] {
        if {[regexp {^(ir_\w+|iq_\w+)\s*=\s*(\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {ir_model_irr_24000_db ir_mixer_irr_24000_db ir_model_irr_24250_db ir_mixer_irr_24250_db
            ir_mixer_gain_24000_db ir_mixer_gain_24250_db} {
        if {![dict exists $figures $name]} {
            error "$log holds no $name"
        }
    }
    return $figures
}

proc image_records::main {out doc} {
    set out [file normalize $out]
    set sim [file join $out sim]
    set corners {}
    foreach corner {tt ss_cold ff_hot ss_hot} {
        if {[file isdirectory [file join $sim spec model_modes $corner]]} {
            lappend corners $corner
        }
    }
    if {[llength $corners] == 0} {
        error "no model_modes runs under $sim"
    }
    set commit [string trim [exec git rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git status --porcelain -- cells layout model benches]] ne "" ? " (with changes not committed)" : ""}]

    set table [dict create]
    foreach corner $corners {
        dict set table $corner [image_records::corner $sim $out $corner]
    }

    # data for plots: one row a frequency, gain and rejection of each corner in turn
    set header "# rf_ghz"
    foreach corner $corners {
        append header " ${corner}_gain_db ${corner}_irr_db"
    }
    set lines [list "# image-reject mixer, model; benches/model/image_records.tcl at commit $commit$dirty" $header]
    set count [llength [dict get $table [lindex $corners 0]]]
    for {set k 0} {$k < $count} {incr k} {
        set line [format "%.3f" [lindex [dict get $table [lindex $corners 0]] $k 0]]
        foreach corner $corners {
            lassign [lindex [dict get $table $corner] $k] f gain image irr
            append line [format " %.4f %.4f" $gain $irr]
        }
        lappend lines $line
    }
    bench::write_file [file join $out image.dat] "[join $lines \n]\n"

    # the transistors' points of the bench's own image runs: corner number, RF, gain, rejection
    set lines [list "# image-reject mixer, transistors (extracted cores); model_modes at commit $commit$dirty" \
        "# corner rf_ghz gain_db irr_db"]
    foreach corner $corners {
        set figures [image_records::bench_figures $sim $corner]
        set index [expr {[lsearch -exact {tt ss_cold ff_hot ss_hot} $corner] + 1}]
        foreach edge {24000 24250} {
            lappend lines [format "%d %.3f %.4f %.4f" $index [expr {$edge / 1e3}] \
                [dict get $figures ir_mixer_gain_${edge}_db] [dict get $figures ir_mixer_irr_${edge}_db]]
        }
    }
    bench::write_file [file join $out transistors.dat] "[join $lines \n]\n"

    set text "# Image rejection records\n\nGenerated by benches/model/image_records.tcl (make image-records) at commit $commit$dirty;\ndo not edit. The data for plots are in build/image-records/image.dat and transistors.dat.\n"
    append text "\nEvery figure below comes from the model of mixer_ir that the model_modes bench fitted at\nthe corner from block runs on the extracted core (`signoff sim signoff/mixer_ir.toml model_modes`,\nrun by the same target). The wanted tones and their images run as two transients on the model,\nten tones at -40 dBm each on a 50 MHz grid, LO -6 dBm at 22 GHz, 0.5 ps steps. The last table\ncompares the bench's own runs of the image testbench, on the model and on the transistors.\nWhere the rejection passes 60 dB it rests on hundredths of a degree of I/Q phase, and it moves\nwith the step and the tone level, so the sweep and the testbench differ there.\n"
    append text "\n## Gain and image rejection (model)\n\n| RF (GHz) |"
    foreach corner $corners {
        append text " $corner gain (dB) | $corner IRR (dB) |"
    }
    append text "\n|---|[string repeat ---|---| [llength $corners]]\n"
    for {set k 0} {$k < $count} {incr k} {
        append text [format "| %.2f |" [lindex [dict get $table [lindex $corners 0]] $k 0]]
        foreach corner $corners {
            lassign [lindex [dict get $table $corner] $k] f gain image irr
            append text [format " %.2f | %.1f |" $gain $irr]
        }
        append text "\n"
    }
    append text "\n## Model against transistors, image testbench\n\n"
    append text "| corner | IRR 24.0 GHz, model (dB) | transistors (dB) | IRR 24.25 GHz, model (dB) | transistors (dB) | gain 24.0 GHz, model (dB) | transistors (dB) |\n|---|---|---|---|---|---|---|\n"
    foreach corner $corners {
        set figures [image_records::bench_figures $sim $corner]
        append text [format "| %s | %.1f | %.1f | %.1f | %.1f | %.2f | %.2f |\n" $corner \
            [dict get $figures ir_model_irr_24000_db] [dict get $figures ir_mixer_irr_24000_db] \
            [dict get $figures ir_model_irr_24250_db] [dict get $figures ir_mixer_irr_24250_db] \
            [dict get $figures ir_model_gain_24000_db] [dict get $figures ir_mixer_gain_24000_db]]
    }
    bench::write_file $doc $text
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh benches/model/image_records.tcl RECORDS DOC"
        exit 2
    }
    if {[catch {image_records::main {*}$::argv} message]} {
        puts stderr "image_records: $message"
        exit 1
    }
}
