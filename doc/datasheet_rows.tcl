# Datasheet tables from the last signoff runs (make datasheet)
# Usage: tclsh doc/datasheet_rows.tcl DATASHEET

# A run is used only if every tracked file that it read still has the hash that it recorded,
# so the commit that a table names is the one whose sources made its figures.
source [file join [file dirname [info script]] .. benches post measure.tcl]

package require csv
package require json

namespace eval rows {
    variable corners {tt ss_cold ff_hot ss_hot}
}

# [[spec]] tables of a configuration and the files it includes, in order, as a list of dicts
proc rows::specs {config} {
    set specs {}
    set text [measure::read_text $config]
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
        set specs [rows::specs $included]
    }
    set inside 0
    set current {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend specs $current
            }
            set inside [expr {$line eq {[[spec]]}}]
            set current [dict create]
            continue
        }
        if {!$inside || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {[regexp {^"(.*)"$} $value -> inner]} {
            set value $inner
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend specs $current
    }
    foreach spec $specs {
        if {![dict exists $spec name] || ![dict exists $spec figure]} {
            error "a \[\[spec\]\] table in $config has no name or figure"
        }
    }
    return $specs
}

# values.csv: a dict of row name to a list of {corner condition value}
proc rows::values {path} {
    set lines [split [string trim [measure::read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with signoff's header"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: '$line' has [llength $fields] fields, not 5"
        }
        lassign $fields row where value
        if {![string is double -strict $value]} {
            error "$path: row $row has a value that is not a number: '$value'"
        }
        set corner [lindex [split $where " ,"] 0]
        set condition [string trim [string range $where [string length $corner] end] " ,"]
        dict lappend values $row [list $corner $condition $value]
    }
    return $values
}

# The worst of a row's values at one corner: the least against a lower limit, the greatest
# against an upper one, both ends where there are both. Returns {} when the corner has none,
# else a list of {value condition} pairs, one per end.
proc rows::worst {entries corner has_min has_max} {
    set here [lmap entry $entries {
        if {[lindex $entry 0] ne $corner} continue
        list [lindex $entry 2] [lindex $entry 1]
    }]
    if {[llength $here] == 0} {
        return {}
    }
    set sorted [lsort -real -index 0 $here]
    if {$has_max && !$has_min} {
        return [list [lindex $sorted end]]
    }
    if {$has_max && $has_min && [llength $sorted] > 1} {
        return [list [lindex $sorted 0] [lindex $sorted end]]
    }
    return [list [lindex $sorted 0]]
}

proc rows::check_inputs {report} {
    set data [json::json2dict [measure::read_text $report]]
    set stale {}
    dict for {path hash} [dict get $data inputs] {
        if {[catch {exec git ls-files --error-unmatch -- $path} ]} {
            continue
        }
        set now [lindex [exec sha256sum $path] 0]
        if {$now ne $hash} {
            lappend stale $path
        }
    }
    if {[llength $stale]} {
        error "the run in [file dirname $report] read older versions of: [join $stale {, }]"
    }
    return [dict get $data verdict]
}

proc rows::source {spec} {
    set figure [dict get $spec figure]
    if {[string match model.gain_err* $figure]} {
        return "model against transistors (extracted core)"
    }
    if {[string match model_modes.* $figure]} {
        return "model against transistors (extracted cores)"
    }
    if {[string match model.* $figure]} {
        return "model (fitted from block runs on the extracted core)"
    }
    if {[string match *.area_um2 $figure] || [string match *wiring* $figure]} {
        return "extracted layout"
    }
    if {[string match noise.* $figure]} {
        return "estimate: transistors (extracted core), steered .noise referred to the measured conversion gain"
    }
    if {[string match lo_quadrature.* $figure]} {
        return "transistors (LO path alone into extracted cores)"
    }
    if {[string match iq_* $figure] || [string match ir_* $figure] || [string match image_* $figure]} {
        return "transistors (extracted cores)"
    }
    return "transistors (extracted core)"
}

proc rows::format_value {value} {
    return [format %.4g $value]
}

proc rows::table {name commit} {
    variable corners
    set run [file join build signoff $name]
    set verdict [rows::check_inputs [file join $run report.json]]
    set values [rows::values [file join $run spec values.csv]]
    set specs [rows::specs [file join signoff $name.toml]]
    set text "From `signoff run signoff/$name.toml` at commit $commit (verdict: $verdict). At a corner\nwith several conditions the worst is shown with its condition; a dash is a corner at which\nthe row or its configuration is not run.\n\n"
    append text "| row | limit | unit | [join $corners { | }] | status | source |\n"
    append text "|[string repeat ---| [expr {[llength $corners] + 5}]]\n"
    foreach spec $specs {
        set row [dict get $spec name]
        set has_min [dict exists $spec min]
        set has_max [dict exists $spec max]
        set limit [join [concat \
            [expr {$has_min ? [list "at least [dict get $spec min]"] : {}}] \
            [expr {$has_max ? [list "at most [dict get $spec max]"] : {}}]] ", "]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        set cells {}
        set status met
        set entries [expr {[dict exists $values $row] ? [dict get $values $row] : {}}]
        if {[llength $entries] == 0} {
            set status "no figure"
        }
        foreach corner $corners {
            set ends [rows::worst $entries $corner $has_min $has_max]
            if {[llength $ends] == 0} {
                lappend cells "-"
                continue
            }
            set shown {}
            foreach end $ends {
                lassign $end value condition
                if {($has_min && $value < [dict get $spec min]) || ($has_max && $value > [dict get $spec max])} {
                    set status missed
                }
                lappend shown [rows::format_value $value]
            }
            set condition [lindex $ends 0 1]
            lappend cells "[join $shown { to }][expr {$condition ne "" ? " ($condition)" : ""}]"
        }
        if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
            append status " (stretch, gates nothing)"
        }
        set about [string map {| \\|} [expr {[dict exists $spec about] ? [dict get $spec about] : $row}]]
        append text "| $row: $about | $limit | $unit | [join $cells { | }] | $status | [rows::source $spec] |\n"
    }
    set report [json::json2dict [measure::read_text [file join $run report.json]]]
    set checks {}
    dict for {check result} [dict get $report checks] {
        lappend checks "$check [dict get $result status]"
    }
    append text "\nChecks of the same run: [join $checks {, }].\n"
    set figures [dict get $report figures]
    dict for {key value} $figures {
        if {[string match *.area_um2 $key]} {
            append text "\nArea of the drawn cell [lindex [split $key .] 0]: [format %.0f $value] um2 (extracted layout, reported only).\n"
        }
    }
    return $text
}

proc rows::main {datasheet} {
    set commit [string trim [exec git rev-parse --short HEAD]]
    set sources {cells layout model benches tests/faults signoff/mixer.toml signoff/mixer.limits.toml signoff/core.toml signoff/mixer_iq.toml signoff/mixer_ir.toml}
    if {[string trim [exec git status --porcelain -- {*}$sources]] ne ""} {
        error "changes not committed in [join $sources {, }]: commit first"
    }
    set text [measure::read_text $datasheet]
    foreach name {mixer core mixer_iq mixer_ir} {
        set begin "<!-- rows $name: begin (made by doc/datasheet_rows.tcl; do not edit) -->"
        set end "<!-- rows $name: end -->"
        set first [string first $begin $text]
        set last [string first $end $text]
        if {$first < 0 || $last < $first} {
            error "$datasheet has no markers for the $name rows"
        }
        set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n[rows::table $name $commit]\n[string range $text $last end]"
    }
    set channel [open $datasheet w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh doc/datasheet_rows.tcl DATASHEET"
        exit 2
    }
    if {[catch {rows::main [lindex $argv 0]} message]} {
        puts stderr "datasheet rows: $message"
        exit 1
    }
}
