# Crossing list of make crossings, and the reader of what signoff sim printed there

source [file join [file dirname [info script]] .. benches post measure.tcl]

namespace eval crossings {
    variable config crossings/crossings.toml

    # MOS process, HBT, res and cap of each corner a crossing uses, as in the configuration
    variable corners {
        ss_cold    {ss wcs wcs wcs}
        ff_hot     {ff bcs bcs bcs}
        ss_rc_low  {ss wcs bcs bcs}
        ss_r_low   {ss wcs bcs wcs}
        ss_c_low   {ss wcs wcs bcs}
        ff_rc_high {ff bcs wcs wcs}
        ff_r_high  {ff bcs wcs bcs}
        ff_c_high  {ff bcs bcs wcs}
    }

    # corner, temperature (C) and supply (V) of every crossing
    variable plan {
        {ss_cold -20 2.375}
        {ss_cold -20 2.625}
        {ff_hot 85 2.375}
    }
    foreach corner {ss_rc_low ss_r_low ss_c_low ff_rc_high ff_r_high ff_c_high} {
        foreach temp {-20 85} {
            foreach vdd {2.375 2.625} {
                lappend plan [list $corner $temp $vdd]
            }
        }
    }
    unset corner temp vdd

    # signoff sim calls at each crossing. The coil deck has no supply, and signoff refuses
    # --at vdd for such a deck, so it gets a call of its own with the temperature alone.
    variable block_benches {blk_bias blk_lo_buffer blk_ef_out blk_ifnode dc_point}
    variable row_benches {conversion ifbw stress}
    variable compression_count 3
}

proc crossings::folder {crossing} {
    lassign $crossing corner temp vdd
    return "${corner}_${temp}C_${vdd}V"
}

proc crossings::label {crossing} {
    lassign $crossing corner temp vdd
    return "$corner, $temp C, $vdd V"
}

# The command line that heads a log: "$ signoff sim CONFIG BENCH... OPTIONS"
proc crossings::parse_command {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[lrange $words 0 2] ne [list "\$" signoff sim] || [llength $words] < 5} {
        error "not a signoff sim command: $line"
    }
    set benches {}
    set options {}
    set at {}
    set index 4
    while {$index < [llength $words] && ![string match -* [lindex $words $index]]} {
        lappend benches [lindex $words $index]
        incr index
    }
    foreach {option value} [lrange $words $index end] {
        if {![string match --* $option] && $option ne "-j" || $value eq ""} {
            error "unreadable option '$option' in: $line"
        }
        if {$option eq "--at"} {
            if {![regexp {^(\w+)=([^,]+)$} $value -> name setting]} {
                error "--at $value is not one setting in: $line"
            }
            dict set at $name $setting
        } else {
            dict set options $option $value
        }
    }
    if {[llength $benches] == 0 || ![dict exists $options --corner]} {
        error "no bench or no corner in: $line"
    }
    return [dict create config [lindex $words 3] benches $benches \
        corner [dict get $options --corner] at $at options $options]
}

proc crossings::same_number {a b} {
    return [expr {[string is double -strict $a] && [string is double -strict $b] && $a == $b}]
}

# A figure as printed: a number, or for mismatch samples "least..greatest(sigma s)"
proc crossings::is_figure {value} {
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    if {[string is double -strict $value]} {
        return 1
    }
    return [regexp "^${number}\\.\\.${number}\\(sigma ${number}\\)\$" $value]
}

# Reads the log of one signoff sim call at one crossing. Any line that is not the command,
# a bench's figures or failure, a row verdict, a SIGNOFF line, the closing note or the exit
# status is an error, and so is a figure line of another corner or condition.
proc crossings::parse_log {path crossing} {
    lassign $crossing corner temp vdd
    set lines [split [string trimright [measure::read_text $path] \n] \n]
    if {[llength $lines] < 2} {
        error "$path: too short to hold a command and an exit status"
    }
    set command [parse_command [lindex $lines 0]]
    if {[dict get $command corner] ne $corner} {
        error "$path: run at corner [dict get $command corner], not $corner"
    }
    set expected [dict create temp $temp vdd $vdd]
    dict for {name setting} [dict get $command at] {
        if {![dict exists $expected $name] || ![same_number $setting [dict get $expected $name]]} {
            error "$path: run with $name=$setting, not at [label $crossing]"
        }
    }
    if {![regexp {^exit status (\d+)$} [lindex $lines end] -> status]} {
        error "$path: no exit status on its last line"
    }

    set benches [dict get $command benches]
    set log [dict create path $path command [lindex $lines 0] benches $benches status $status \
        figures {} failures {} verdicts {} errors {} notes {}]
    set number 1
    foreach line [lrange $lines 1 end-1] {
        incr number
        if {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> row verdict detail]} {
            dict lappend log verdicts [list $row $verdict $detail]
        } elseif {[regexp {^SIGNOFF [A-Z]+: (.*)$} $line -> message]} {
            dict lappend log errors $message
        } elseif {[string match "Not a sign-off. *" $line]} {
            dict lappend log notes $line
        } elseif {[regexp {^(\S+) (\S+)((?: \w+=\S+)*)( mismatch)?: (.*)$} $line \
                -> bench run_corner settings mismatch payload]} {
            if {$bench ni $benches} {
                error "$path:$number: bench $bench was not in the command"
            }
            if {$run_corner ne $corner} {
                error "$path:$number: corner $run_corner, not $corner"
            }
            foreach {- name setting} [regexp -all -inline {(\w+)=(\S+)} $settings] {
                if {![dict exists $expected $name] || ![same_number $setting [dict get $expected $name]]} {
                    error "$path:$number: $name=$setting, not at [label $crossing]"
                }
            }
            set key [expr {$mismatch eq "" ? $bench : "$bench mismatch"}]
            if {[dict exists $log figures $key] || [dict exists $log failures $key]} {
                error "$path:$number: a second line for $key"
            }
            if {[regexp {^\w+=} $payload]} {
                set figures {}
                foreach item [split [string map {", " \x1f} $payload] \x1f] {
                    if {![regexp {^(\w+)=(.+)$} $item -> name value] || ![is_figure $value]} {
                        error "$path:$number: garbled figure '$item'"
                    }
                    if {[dict exists $figures $name]} {
                        error "$path:$number: $name printed twice"
                    }
                    dict set figures $name $value
                }
                dict set log figures $key $figures
            } else {
                dict set log failures $key $payload
            }
        } else {
            error "$path:$number: unread line: $line"
        }
    }

    # a bench that printed nothing is a failure of the run, never a pass
    foreach bench $benches {
        if {![dict exists $log figures $bench] && ![dict exists $log failures $bench]} {
            if {$status == 0} {
                error "$path: $bench printed nothing, yet signoff sim exited with 0"
            }
            dict set log failures $bench "no output (signoff sim exited with $status)"
        }
    }
    if {$status == 0 && [llength [dict get $log errors]] > 0} {
        error "$path: a SIGNOFF error line, yet signoff sim exited with 0"
    }
    return $log
}

proc crossings::gain {log} {
    if {[dict exists $log figures conversion gain_db]} {
        return [dict get $log figures conversion gain_db]
    }
    return ""
}

# The crossings of highest conversion gain, highest first. Crossings without a gain figure
# take no part.
proc crossings::highest_gain {logs plan count} {
    set gains {}
    foreach crossing $plan {
        set gain [gain [dict get $logs $crossing benches]]
        if {$gain ne ""} {
            lappend gains [list $crossing $gain]
        }
    }
    set ranked [lsort -real -decreasing -index 1 $gains]
    return [lmap entry [lrange $ranked 0 [expr {$count - 1}]] {lindex $entry 0}]
}

# Every log of a run folder, as a dict crossing -> call -> log. The benches and coil logs
# must be there at every crossing, and the compression log at each crossing of highest gain.
proc crossings::read_run {folder plan count} {
    set logs {}
    foreach crossing $plan {
        set place [file join $folder [folder $crossing]]
        if {![file isdirectory $place]} {
            error "crossing [label $crossing] was not run: $place is missing"
        }
        foreach call {benches coil} {
            dict set logs $crossing $call [parse_log [file join $place $call.log] $crossing]
        }
    }
    set picks [highest_gain $logs $plan $count]
    if {[llength $picks] < $count} {
        error "only [llength $picks] crossings have a conversion gain, $count are needed"
    }
    foreach crossing $plan {
        set path [file join $folder [folder $crossing] compression.log]
        if {$crossing in $picks} {
            dict set logs $crossing compression [parse_log $path $crossing]
        } elseif {[file exists $path]} {
            error "$path: compression was run at a crossing that is not among the highest gains"
        }
    }
    return [dict create logs $logs picks $picks]
}

# run.txt: commit, uncommitted, started, finished, one "key value" a line
proc crossings::read_facts {path} {
    set facts {}
    foreach line [split [string trim [measure::read_text $path]] \n] {
        if {![regexp {^(\w+) (\S+)$} $line -> key value]} {
            error "$path: unread line: $line"
        }
        dict set facts $key $value
    }
    foreach key {commit uncommitted started finished} {
        if {![dict exists $facts $key]} {
            error "$path: no $key"
        }
    }
    if {![regexp {^[0-9a-f]{7,40}$} [dict get $facts commit]]} {
        error "$path: commit [dict get $facts commit] is not a hash"
    }
    foreach key {uncommitted started finished} {
        if {![string is entier -strict [dict get $facts $key]]} {
            error "$path: $key is not a whole number"
        }
    }
    if {[dict get $facts finished] < [dict get $facts started]} {
        error "$path: finished before it started"
    }
    return $facts
}

# Markdown of the whole run

namespace eval crossings {
    # rows that the specification holds at the typical corner alone
    variable typical_rows {function_tt power}

    variable figure_order {blk_bias blk_lo_buffer blk_ef_out blk_ifnode blk_lpeak dc_point
        conversion ifbw stress {stress mismatch} compression}
}

proc crossings::cell {text} {
    return [string map {| \\|} $text]
}

proc crossings::table_row {cells} {
    return "| [join [lmap text $cells {cell $text}] { | }] |"
}

proc crossings::crossing_cells {crossing} {
    lassign $crossing corner temp vdd
    return [list $corner $temp $vdd]
}

# Every log of a crossing, in the order of the calls
proc crossings::crossing_logs {logs crossing} {
    set result {}
    foreach call {benches coil compression} {
        if {[dict exists $logs $crossing $call]} {
            lappend result [dict get $logs $crossing $call]
        }
    }
    return $result
}

proc crossings::problems {logs plan} {
    variable typical_rows
    set found {}
    foreach crossing $plan {
        foreach log [crossing_logs $logs $crossing] {
            set explained 0
            foreach message [dict get $log errors] {
                lappend found [list $crossing "signoff sim" "SIGNOFF ERROR: $message"]
                set explained 1
            }
            dict for {bench message} [dict get $log failures] {
                lappend found [list $crossing $bench $message]
                set explained 1
            }
            foreach verdict [dict get $log verdicts] {
                lassign $verdict row word detail
                if {![string match met* $word]} {
                    set text "$word: $detail"
                    if {$row in $typical_rows} {
                        append text " (the specification holds this row at typical only)"
                    }
                    lappend found [list $crossing "row $row" $text]
                    set explained 1
                }
            }
            if {[dict get $log status] != 0 && !$explained} {
                lappend found [list $crossing "signoff sim" \
                    "exited with [dict get $log status] and printed no failure or miss"]
            }
        }
    }
    return $found
}

proc crossings::figure_table {logs plan key} {
    set names {}
    set present 0
    foreach crossing $plan {
        foreach log [crossing_logs $logs $crossing] {
            if {[dict exists $log figures $key]} {
                set present 1
                foreach name [dict keys [dict get $log figures $key]] {
                    if {$name ni $names} {
                        lappend names $name
                    }
                }
            } elseif {[dict exists $log failures $key]} {
                set present 1
            }
        }
    }
    if {!$present} {
        return {}
    }

    set lines [list "### $key" ""]
    if {[llength $names] == 0} {
        set names {figures}
    }
    lappend lines [table_row [concat {corner {T (C)} {VDD (V)}} $names]]
    lappend lines "|[string repeat ---| [expr {[llength $names] + 3}]]"
    set notes {}
    foreach crossing $plan {
        foreach log [crossing_logs $logs $crossing] {
            if {[dict exists $log figures $key]} {
                set figures [dict get $log figures $key]
                # not through expr, which would reformat the printed number
                set values {}
                foreach name $names {
                    if {[dict exists $figures $name]} {
                        lappend values [dict get $figures $name]
                    } else {
                        lappend values none
                    }
                }
                lappend lines [table_row [concat [crossing_cells $crossing] $values]]
            } elseif {[dict exists $log failures $key]} {
                set values [lrepeat [llength $names] failed]
                lappend lines [table_row [concat [crossing_cells $crossing] $values]]
                lappend notes "- [label $crossing]: [dict get $log failures $key]"
            }
        }
    }
    if {[llength $notes] > 0} {
        lappend lines "" "Printed for the failed runs:" "" {*}$notes
    }
    return [concat $lines {{}}]
}

proc crossings::verdict_tables {logs plan} {
    set rows {}
    foreach crossing $plan {
        foreach log [crossing_logs $logs $crossing] {
            foreach verdict [dict get $log verdicts] {
                lassign $verdict row word detail
                dict lappend rows $row [list $crossing $word $detail]
            }
        }
    }
    set lines {}
    dict for {row entries} $rows {
        lappend lines "### $row" "" [table_row {corner {T (C)} {VDD (V)} verdict {figure, limit and place}}] \
            "|---|---|---|---|---|"
        foreach entry $entries {
            lassign $entry crossing word detail
            lappend lines [table_row [concat [crossing_cells $crossing] [list $word $detail]]]
        }
        lappend lines ""
    }
    return $lines
}

proc crossings::markdown {run plan facts} {
    variable corners
    variable figure_order
    set logs [dict get $run logs]
    set picks [dict get $run picks]
    set first [lindex $plan 0]

    set minutes [expr {round(([dict get $facts finished] - [dict get $facts started]) / 60.0)}]
    set commit [dict get $facts commit]
    set state [expr {[dict get $facts uncommitted] == 0 ? "with a clean work tree" :
        "with [dict get $facts uncommitted] uncommitted changes"}]
    set closings {}
    set calls 0
    foreach crossing $plan {
        foreach log [crossing_logs $logs $crossing] {
            incr calls
            foreach note [dict get $log notes] {
                regsub {; runs in \S+$} $note {} note
                if {$note ni $closings} {
                    lappend closings $note
                }
            }
        }
    }

    set lines {}
    lappend lines "# Corner crossings" "" \
        "This file is generated by `make crossings` (crossings/run.tcl runs the benches and crossings/report.tcl\
        writes this file from what signoff sim printed). Run the target again rather than edit it." "" \
        "The locked corners pair slow transistors with slow passives and fast with fast, and ss_hot adds one\
        crossing. Here we run the shortest bench of every block and the benches of the transistor rows at the\
        crossings that the supply (2.375 to 2.625 V) and temperature (-20 to 85 C) ranges of the specification allow.\
        A transistor corner is the MOS process with its HBT corner (ss with wcs HBT, ff with bcs HBT), and the\
        passives are the rppd sheet resistance and the MIM capacitance, crossed together and each alone." "" \
        "The run was made at commit $commit $state and took $minutes min of wall time for $calls calls of signoff sim,\
        with the -j each command shows. Figures are copied as printed, and every verdict is signoff's own."
    lappend lines "" "The closing line of each call names the blocks that it simulated from their schematics. A drawn\
        block (the core: gm_stage, quad and if_load) that a line does not name ran as its extracted layout:" ""
    foreach closing $closings {
        lappend lines "- $closing"
    }

    lappend lines "" "## Crossings" "" \
        [table_row {corner MOS HBT res cap {T (C)} {VDD (V)}}] "|---|---|---|---|---|---|---|"
    foreach crossing $plan {
        lassign $crossing corner temp vdd
        if {![dict exists $corners $corner]} {
            error "corner $corner of the plan has no description"
        }
        lappend lines [table_row [concat [list $corner] [dict get $corners $corner] [list $temp $vdd]]]
    }
    lappend lines "" \
        "ss_cold at 2.375 V is the locked corner itself, and ss_r_low at 85 C and 2.375 V is the locked ss_hot." \
        "ff_hot at 2.625 V is locked and not repeated here."

    lappend lines "" "## What was run" "" \
        "At every crossing one call ran the block benches and the row benches with the crossing's temperature and\
        supply set by --at, and a second call ran the coil bench blk_lpeak. The coil deck has no supply, and signoff\
        refuses --at vdd for a deck that never uses it, so that call sets the temperature alone. compression ran only\
        at the $::crossings::compression_count crossings of highest conversion gain, where the input P1dB is expected\
        to be lowest.\
        At [label $first] the calls were:" "" "```"
    foreach log [crossing_logs $logs $first] {
        lappend lines [string range [dict get $log command] 2 end]
    }
    lappend lines "```" "" "compression ran at:" ""
    foreach crossing $picks {
        lappend lines "- [label $crossing] (conversion gain [gain [dict get $logs $crossing benches]] dB)"
    }
    lappend lines "" \
        "The stress and ifbw rows carry their own temperatures and supplies (stress at 2.625 V, quad_headroom at\
        2.375 V and -20 C, ifbw at -20, 27 and 85 C). Here --at replaces them with the crossing's, so each row is\
        held at the crossing's condition, and a stress row meets its own worst condition only at the crossings that\
        have it. quad_headroom_mismatch, which the configuration holds at ss_cold, runs its 30 mismatch samples at\
        every crossing. function_tt and power are held at typical by the specification, so their verdicts at a\
        crossing are for information." "" \
        "Not run at the crossings: offset (dc_offset, 30 mismatch samples at typical), noise (a stretch row) and\
        the device benches. Slow transistors with high-resistance passives at 85 C and fast transistors with\
        low-resistance passives at -20 C were not run either, because they pair transistors and passives as the\
        locked corners do."

    lappend lines "" "## Misses and failures" ""
    set found [problems $logs $plan]
    if {[llength $found] == 0} {
        lappend lines "Every row was met and every bench printed its figures."
    } else {
        lappend lines "Every verdict other than met, and every bench that printed no figures:" "" \
            [table_row {corner {T (C)} {VDD (V)} {bench or row} {what signoff printed}}] \
            "|---|---|---|---|---|"
        foreach entry $found {
            lassign $entry crossing what text
            lappend lines [table_row [concat [crossing_cells $crossing] [list $what $text]]]
        }
    }

    foreach crossing $plan {
        foreach log [crossing_logs $logs $crossing] {
            foreach key [concat [dict keys [dict get $log figures]] [dict keys [dict get $log failures]]] {
                if {$key ni $figure_order} {
                    error "[dict get $log path]: no table for the figures of $key"
                }
            }
        }
    }
    lappend lines "" "## Figures" ""
    foreach key $figure_order {
        lappend lines {*}[figure_table $logs $plan $key]
    }

    lappend lines "## Verdicts" ""
    lappend lines {*}[verdict_tables $logs $plan]
    return "[string trimright [join $lines \n]]\n"
}
