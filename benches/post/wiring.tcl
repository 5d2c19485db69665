# Wiring capacitance of named nets: tclsh wiring.tcl ?-netlist PATH? NET... (default $SIGNOFF_NETLIST)

namespace eval wiring {
    namespace export read_netlist net_capacitance
}

# SPICE value with an optional scale suffix, in farads
proc wiring::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    regsub {^c=} $text {} text
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])f?$} $text -> number suffix]} {
        error "unreadable capacitance '$text'"
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# Capacitors of the subcircuit named cell (or of the top level when cell is ""), as {a b farads}
proc wiring::read_netlist {path {cell ""}} {
    if {![file isfile $path]} {
        error "netlist not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # join continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside [expr {$cell eq ""}]
    set found $inside
    set capacitors {}
    set nets {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* $}} {
            continue
        }
        regsub {\s[$;].*$} $line {} line
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {[string equal -nocase [lindex $words 1] $cell]} {
                set inside 1
                set found 1
                foreach port [lrange $words 2 end] {
                    dict set nets [string tolower $port] 1
                }
            }
            continue
        }
        if {$head eq ".ends"} {
            if {$cell ne ""} {
                set inside 0
            }
            continue
        }
        if {!$inside || [string index $head 0] eq "."} {
            continue
        }
        set first [string index $head 0]
        if {$first eq "x"} {
            # subcircuit or kit device: every word before the first parameter or model name is a net
            foreach word [lrange $words 1 end-1] {
                if {[string first = $word] >= 0} {
                    break
                }
                dict set nets [string tolower $word] 1
            }
            continue
        }
        if {$first in {m q}} {
            foreach word [lrange $words 1 end-1] {
                dict set nets [string tolower $word] 1
            }
            continue
        }
        if {$first in {r l v i d}} {
            foreach word [lrange $words 1 2] {
                dict set nets [string tolower $word] 1
            }
            continue
        }
        if {$first ne "c"} {
            continue
        }
        if {[llength $words] < 4} {
            error "capacitor line too short: $line"
        }
        set a [string tolower [lindex $words 1]]
        set b [string tolower [lindex $words 2]]
        set farads [value [lindex $words 3]]
        if {$farads < 0} {
            error "negative capacitance: $line"
        }
        dict set nets $a 1
        dict set nets $b 1
        lappend capacitors [list $a $b $farads]
    }
    if {!$found} {
        error "subcircuit '$cell' not found in $path"
    }
    return [dict create capacitors $capacitors nets $nets]
}

# Sum, in fF, of every capacitor with one plate on net (to ground and to other nets alike)
proc wiring::net_capacitance {netlist net} {
    set net [string tolower $net]
    if {![dict exists [dict get $netlist nets] $net]} {
        error "net '$net' is not in the netlist"
    }
    set total 0.0
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b farads
        if {($a eq $net) != ($b eq $net)} {
            set total [expr {$total + $farads}]
        }
    }
    return [expr {$total * 1e15}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        set nets $::argv
        if {[lindex $nets 0] eq "-netlist"} {
            set nets [lassign $nets - path]
        } elseif {[info exists ::env(SIGNOFF_NETLIST)]} {
            set path $::env(SIGNOFF_NETLIST)
        } else {
            error "no netlist: give -netlist PATH or set SIGNOFF_NETLIST"
        }
        if {![llength $nets]} {
            error "usage: tclsh wiring.tcl ?-netlist PATH? NET..."
        }
        set cell [expr {[info exists ::env(WIRING_CELL)] ? $::env(WIRING_CELL) : "core"}]
        set netlist [wiring::read_netlist $path $cell]
        if {![llength [dict get $netlist capacitors]]} {
            error "no capacitor in '$cell' of $path: was it extracted with parasitics?"
        }
        set report {}
        foreach net $nets {
            lappend report [format "%s_ff = %.4g" [string tolower $net] [wiring::net_capacitance $netlist $net]]
        }
    } message]} {
        puts stderr "wiring: $message"
        exit 1
    }
    puts [join $report \n]
}
