# Measurements on ngspice results, shared by the post scripts of the testbenches

namespace eval measure {
    namespace export read_raw fourier p1db flatten on_nets worst_mos worst_vce least_vcb least_vds
    namespace export read_rows largest_row nearest_row first_row_below select operating_point
    namespace export difference plateaus run_file noise_factor read_text

    # kit devices the flattener stops at, with their ports in order
    variable kit_active {
        sg13_lv_nmos {kind nmos_lv ports {d g s b}}
        sg13_lv_pmos {kind pmos_lv ports {d g s b}}
        sg13_hv_nmos {kind nmos_hv ports {d g s b}}
        sg13_hv_pmos {kind pmos_hv ports {d g s b}}
        npn13g2      {kind npn     ports {c b e bn}}
    }
    variable kit_passive {rppd rhigh rsil cap_cmim cap_rfcmim cparasitic ntap1 ptap1}
}

# ASCII raw file

proc measure::read_raw {path} {
    if {![file isfile $path]} {
        error "raw file not found: $path"
    }
    set channel [open $path r]
    try {
        if {[gets $channel line] < 0 || ![string match "Title:*" $line]} {
            error "not an ASCII raw file (no Title line): $path"
        }

        # header
        set header [dict create]
        while {1} {
            if {[gets $channel line] < 0} {
                error "raw header ends before Variables: $path"
            }
            if {$line eq "Variables:"} {
                break
            }
            if {![regexp {^([^:]+):\s*(.*?)\s*$} $line -> key value]} {
                error "garbled raw header line '$line': $path"
            }
            if {[dict exists $header $key]} {
                error "raw header repeats '$key': $path"
            }
            dict set header $key $value
        }
        foreach key {Plotname Flags {No. Variables} {No. Points}} {
            if {![dict exists $header $key]} {
                error "raw header lacks '$key': $path"
            }
        }
        set flags [string tolower [dict get $header Flags]]
        if {"complex" in $flags || "real" ni $flags} {
            error "raw data is not real (Flags: [dict get $header Flags]): $path"
        }
        set variable_count [dict get $header {No. Variables}]
        set point_count [dict get $header {No. Points}]
        if {![string is integer -strict $variable_count] || $variable_count < 1} {
            error "bad variable count '$variable_count': $path"
        }
        if {![string is integer -strict $point_count] || $point_count < 1} {
            error "bad point count '$point_count': $path"
        }

        # vector names
        set names {}
        for {set index 0} {$index < $variable_count} {incr index} {
            if {[gets $channel line] < 0} {
                error "raw file ends inside Variables: $path"
            }
            if {![regexp {^\s*(\d+)\s+(\S+)\s+\S+} $line -> number name]
                    || $number != $index} {
                error "garbled variable line '$line': $path"
            }
            set name [string tolower $name]
            if {$name in $names} {
                error "vector '$name' appears twice: $path"
            }
            lappend names $name
        }
        while {[gets $channel line] >= 0 && [string trim $line] eq ""} {}
        if {$line ne "Values:"} {
            error "expected Values: after the variables, found '$line' (binary files are not read): $path"
        }

        # points: index and first value on one line, then one value a line
        set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
        set value_pattern "^\\s*(?:$number)\\s*\$"
        set columns [lrepeat $variable_count {}]
        for {set point 0} {$point < $point_count} {incr point} {
            while {[set length [gets $channel line]] >= 0 && [string trim $line] eq ""} {}
            if {$length < 0} {
                error "raw file truncated: $point of $point_count points: $path"
            }
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 2 || [lindex $fields 0] ne $point} {
                error "garbled line '$line' where point $point starts: $path"
            }
            set line [lindex $fields 1]
            for {set index 0} {1} {} {
                if {![regexp $value_pattern $line]} {
                    error "non-numeric value '[string trim $line]' of [lindex $names $index]\
                        at point $point: $path"
                }
                lset columns $index end+1 [string trim $line]
                if {[incr index] == $variable_count} {
                    break
                }
                if {[gets $channel line] < 0} {
                    error "raw file truncated inside point $point: $path"
                }
            }
        }

        while {[gets $channel line] >= 0} {
            if {[string match "Title:*" $line] || [string match "Plotname:*" $line]} {
                error "raw file holds more than one plot: $path"
            }
            if {[string trim $line] ne ""} {
                error "data beyond the declared $point_count points: $path"
            }
        }

        # a cut inside the last number can still parse, so insist on the final newline
        chan seek $channel -1 end
        if {[read $channel 1] ne "\n"} {
            error "raw file truncated (no final newline): $path"
        }
    } finally {
        close $channel
    }

    set column_dict [dict create]
    foreach name $names column $columns {
        dict set column_dict $name $column
    }
    return [dict create names $names columns $column_dict]
}

# Fourier coefficient

# Returns {amplitude phase} of harmonic k of f0, with the phase in degrees as in
# A cos(2 pi k f0 t + phase), t being absolute time. Harmonic 0 gives {mean 0.0}.
proc measure::fourier {times values f0 harmonic t0 t1} {
    set count [llength $times]
    if {$count != [llength $values]} {
        error "times and values differ in length ($count, [llength $values])"
    }
    if {$count < 2} {
        error "fewer than two samples"
    }
    foreach {label number} [list f0 $f0 t0 $t0 t1 $t1] {
        if {![string is double -strict $number]} {
            error "$label is not a number: '$number'"
        }
    }
    if {![string is integer -strict $harmonic] || $harmonic < 0} {
        error "harmonic must be a whole number >= 0: '$harmonic'"
    }
    if {$f0 <= 0} {
        error "f0 must be positive: $f0"
    }
    if {$t1 <= $t0} {
        error "empty window: t0 $t0, t1 $t1"
    }

    set previous {}
    foreach time $times value $values {
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "non-numeric sample: time '$time', value '$value'"
        }
        if {$previous ne "" && $time <= $previous} {
            error "time does not increase at $time"
        }
        set previous $time
    }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "window $t0 to $t1 outside the data ([lindex $times 0] to [lindex $times end])"
    }

    set periods [expr {($t1 - $t0) * $f0}]
    set whole [expr {round($periods)}]
    if {$whole < 1 || abs($periods - $whole) > 1e-6 * $periods} {
        error "window holds $periods periods of f0, not a whole number"
    }
    set inside 0
    foreach time $times {
        if {$time >= $t0 && $time <= $t1} {
            incr inside
        }
    }
    set needed [expr {20 * $whole * max($harmonic, 1)}]
    if {$inside < $needed} {
        error "$inside samples in the window, harmonic $harmonic needs $needed"
    }

    # window samples, ends interpolated
    set window_times {}
    set window_values {}
    set last_time {}
    set last_value {}
    foreach time $times value $values {
        if {$time > $t0 && [llength $window_times] == 0} {
            lappend window_times $t0
            lappend window_values [expr {$last_value
                + ($value - $last_value) * ($t0 - $last_time) / ($time - $last_time)}]
        }
        if {$time >= $t1} {
            if {$time == $t1} {
                lappend window_times $time
                lappend window_values $value
            } else {
                lappend window_times $t1
                lappend window_values [expr {$last_value
                    + ($value - $last_value) * ($t1 - $last_time) / ($time - $last_time)}]
            }
            break
        }
        if {$time >= $t0} {
            lappend window_times $time
            lappend window_values $value
        }
        set last_time $time
        set last_value $value
    }

    # trapezoidal integration
    set omega [expr {2.0 * acos(-1.0) * $f0 * $harmonic}]
    set cosine_sum 0.0
    set sine_sum 0.0
    set last_time {}
    foreach time $window_times value $window_values {
        set cosine [expr {$value * cos($omega * $time)}]
        set sine [expr {$value * sin($omega * $time)}]
        if {$last_time ne ""} {
            set step [expr {$time - $last_time}]
            set cosine_sum [expr {$cosine_sum + 0.5 * $step * ($cosine + $last_cosine)}]
            set sine_sum [expr {$sine_sum + 0.5 * $step * ($sine + $last_sine)}]
        }
        set last_time $time
        set last_cosine $cosine
        set last_sine $sine
    }

    set span [expr {$t1 - $t0}]
    if {$harmonic == 0} {
        return [list [expr {$cosine_sum / $span}] 0.0]
    }
    set a [expr {2.0 * $cosine_sum / $span}]
    set b [expr {2.0 * $sine_sum / $span}]
    return [list [expr {hypot($a, $b)}] [expr {atan2(-$b, $a) * 180.0 / acos(-1.0)}]]
}

# Input 1-dB compression point

proc measure::p1db {pins_dbm gains_db} {
    set count [llength $pins_dbm]
    if {$count != [llength $gains_db]} {
        error "input powers and gains differ in length ($count, [llength $gains_db])"
    }
    if {$count < 3} {
        error "a compression sweep needs at least 3 steps, got $count"
    }
    set previous {}
    foreach pin $pins_dbm gain $gains_db {
        if {![string is double -strict $pin] || ![string is double -strict $gain]} {
            error "non-numeric step: input '$pin', gain '$gain'"
        }
        if {$previous ne "" && $pin <= $previous} {
            error "input powers are not in ascending order at $pin dBm"
        }
        set previous $pin
    }

    set target [expr {[lindex $gains_db 0] - 1.0}]
    for {set index 1} {$index < $count} {incr index} {
        set gain [lindex $gains_db $index]
        if {$gain <= $target} {
            set pin_low [lindex $pins_dbm $index-1]
            set gain_low [lindex $gains_db $index-1]
            set pin [lindex $pins_dbm $index]
            return [expr {$pin_low + ($pin - $pin_low) * ($gain_low - $target) / ($gain_low - $gain)}]
        }
    }
    error "gain never falls 1 dB below its small-signal value\
        (sweep ends at [lindex $pins_dbm end] dBm): compression not reached"
}

# Noise factor

# Noise factor of an output noise density noise_v_rthz (V/sqrt(Hz), with a noiseless source)
# against a source of source_ohm at 290 K seen through voltage gain from its EMF, once or, for
# a DSB figure, through each of two sidebands: F = 1 + N_out / (sidebands G^2 4 k T0 R_s).
proc measure::noise_factor {noise_v_rthz gain source_ohm sidebands} {
    foreach {label number} [list noise $noise_v_rthz gain $gain "source resistance" $source_ohm] {
        if {![string is double -strict $number]} {
            error "$label is not a number: '$number'"
        }
    }
    if {$noise_v_rthz < 0} {
        error "negative noise density: $noise_v_rthz"
    }
    if {$gain <= 0} {
        error "gain must be positive: $gain"
    }
    if {$source_ohm <= 0} {
        error "source resistance must be positive: $source_ohm"
    }
    if {$sidebands ni {1 2}} {
        error "sidebands must be 1 or 2: '$sidebands'"
    }
    set source_density [expr {4.0 * 1.380649e-23 * 290.0 * $source_ohm}]
    return [expr {1.0 + $noise_v_rthz ** 2 / ($sidebands * $gain ** 2 * $source_density)}]
}

# Deck flattening

proc measure::flatten {deck_path} {
    set cards [ReadDeck $deck_path 1 0]

    set subckts [dict create]
    set top {}
    set globals {}
    set current {}
    foreach card $cards {
        lassign $card where text
        set tokens [Tokens $text]
        set keyword [lindex $tokens 0]
        switch -glob -- $keyword {
            .subckt {
                if {$current ne ""} {
                    error "$where: nested .subckt is not supported"
                }
                set name [lindex $tokens 1]
                if {$name eq ""} {
                    error "$where: .subckt without a name"
                }
                set ports {}
                foreach token [lrange $tokens 2 end] {
                    if {$token eq "params:" || [string match *=* $token]} {
                        break
                    }
                    lappend ports $token
                }
                set current $name
                set body {}
            }
            .ends {
                if {$current eq ""} {
                    error "$where: .ends without .subckt"
                }
                dict set subckts $current [dict create ports $ports body $body]
                set current {}
            }
            .global {
                lappend globals {*}[lrange $tokens 1 end]
            }
            .* {}
            x* {
                set words {}
                foreach token [lrange $tokens 1 end] {
                    if {$token eq "params:" || [string match *=* $token]} {
                        break
                    }
                    lappend words $token
                }
                if {[llength $words] < 1} {
                    error "$where: instance $keyword names no subcircuit"
                }
                set instance [list $where $keyword [lrange $words 0 end-1] [lindex $words end]]
                if {$current eq ""} {
                    lappend top $instance
                } else {
                    lappend body $instance
                }
            }
        }
    }
    if {$current ne ""} {
        error "$deck_path: .subckt $current has no .ends"
    }

    set devices {}
    Expand $top $subckts $globals {} {} {} devices
    return $devices
}

# Logical lines {where text} of a deck, lower case, comments and control blocks removed.
proc measure::ReadDeck {path is_top depth} {
    if {$depth > 20} {
        error "$path: includes nested too deep"
    }
    if {![file isfile $path]} {
        error "deck not found: $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set cards {}
    set in_control 0
    set in_library 0
    set number 0
    foreach line $lines {
        incr number
        if {$is_top && $number == 1} {
            continue
        }
        set where "[file tail $path]:$number"

        # comments
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[set cut [string first ";" $line]] >= 0} {
            set line [string range $line 0 $cut-1]
        }
        if {[regexp -indices {(?:^|\s)\$(?:\s|$)} $line span]} {
            set line [string range $line 0 [lindex $span 0]-1]
        }
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set lower [string tolower $line]
        set keyword [lindex [regexp -inline {^\S+} $lower] 0]

        if {$in_control} {
            if {$keyword eq ".endc"} {
                set in_control 0
            }
            continue
        }
        if {$in_library} {
            if {$keyword eq ".endl"} {
                set in_library 0
            }
            continue
        }

        # continuation joins the card above, before any include is expanded
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "$where: continuation line with nothing to continue"
            }
            lset cards end 1 "[lindex $cards end 1] [string range $lower 1 end]"
            continue
        }

        switch -- $keyword {
            .control {
                set in_control 1
            }
            .end {
                break
            }
            .include - .inc {
                set target [string trim [string trim [string range $line [string length $keyword] end]] {"'}]
                if {$target eq ""} {
                    error "$where: .include without a file"
                }
                if {[file pathtype $target] ne "absolute"} {
                    set target [file join [file dirname $path] $target]
                }
                lappend cards {*}[ReadDeck $target 0 [expr {$depth + 1}]]
            }
            .lib {
                # a library call pulls kit models, a library section is only used by such a call
                if {[llength [regexp -all -inline {\S+} $lower]] == 2} {
                    set in_library 1
                }
            }
            default {
                lappend cards [list $where $lower]
            }
        }
    }
    if {$in_library} {
        error "$path: library section without .endl"
    }
    return $cards
}

# Words of a card, with name = value closed up and braces or quotes kept whole
proc measure::Tokens {text} {
    regsub -all {\s*=\s*} $text = text
    return [regexp -all -inline {(?:[^\s{}'"]|\{[^{}]*\}|'[^']*'|"[^"]*")+} $text]
}

proc measure::Expand {instances subckts globals prefix port_map cells devices_name} {
    variable kit_active
    variable kit_passive
    upvar 1 $devices_name devices

    foreach instance $instances {
        lassign $instance where name nodes subckt
        set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        set outer {}
        foreach node $nodes {
            if {[dict exists $port_map $node]} {
                lappend outer [dict get $port_map $node]
            } elseif {$node in {0 gnd}} {
                lappend outer 0
            } elseif {$prefix eq "" || $node in $globals} {
                lappend outer $node
            } else {
                lappend outer $prefix.$node
            }
        }

        if {[dict exists $kit_active $subckt]} {
            set ports [dict get $kit_active $subckt ports]
            if {[llength $outer] != [llength $ports]} {
                error "$where: $path has [llength $outer] nodes, $subckt needs [llength $ports]"
            }
            lappend devices [dict create path $path \
                kind [dict get $kit_active $subckt kind] nodes $outer cells $cells]
            continue
        }
        if {$subckt in $kit_passive} {
            continue
        }
        if {![dict exists $subckts $subckt]} {
            error "$where: $path instances $subckt, which is neither defined nor a kit device"
        }
        if {$subckt in $cells} {
            error "$where: $path instances $subckt inside itself"
        }
        set ports [dict get $subckts $subckt ports]
        if {[llength $outer] != [llength $ports]} {
            error "$where: $path has [llength $outer] nodes, $subckt has [llength $ports] ports"
        }
        set inner_map [dict create]
        foreach port $ports node $outer {
            dict set inner_map $port $node
        }
        Expand [dict get $subckts $subckt body] $subckts $globals $path $inner_map \
            [linsert $cells end $subckt] devices
    }
}

# Device selection by terminal nets

# Devices of one kind whose terminals lie on the given nets, with terminals as
# {terminal {net ...} ...} in the kit's port names. A net matches by the last component of
# its flattened name, in any case, so a rule needs neither the level a net lives at (xdut.cp,
# xdut.xcore.dp) nor the device's own name, which extraction renumbers.
proc measure::on_nets {devices kind terminals} {
    variable kit_active

    set ports {}
    dict for {subckt entry} $kit_active {
        if {[dict get $entry kind] eq $kind} {
            set ports [dict get $entry ports]
        }
    }
    if {[llength $ports] == 0} {
        error "no kit device of kind $kind"
    }
    if {[llength $terminals] == 0 || [llength $terminals] % 2 != 0} {
        error "terminals must be pairs of a terminal and its nets: '$terminals'"
    }

    set rules {}
    set wanted {}
    foreach {terminal nets} $terminals {
        set terminal [string tolower $terminal]
        set index [lsearch -exact $ports $terminal]
        if {$index < 0} {
            error "$kind has no terminal $terminal (its terminals are [join $ports {, }])"
        }
        if {[llength $nets] == 0} {
            error "no nets given for terminal $terminal"
        }
        set nets [lmap net $nets {string tolower $net}]
        lappend rules $index $nets
        lappend wanted "$terminal on [join $nets { or }]"
    }

    set chosen {}
    foreach device $devices {
        if {[dict get $device kind] ne $kind} {
            continue
        }
        set nodes [dict get $device nodes]
        set match 1
        foreach {index nets} $rules {
            set last [string tolower [lindex [split [lindex $nodes $index] .] end]]
            if {$last ni $nets} {
                set match 0
                break
            }
        }
        if {$match} {
            lappend chosen $device
        }
    }
    if {[llength $chosen] == 0} {
        error "no $kind with [join $wanted { and }]"
    }
    return $chosen
}

# Device voltages

proc measure::worst_mos {devices data} {
    Extreme $devices $data {nmos_lv pmos_lv} {{vgs 1 2} {vgd 1 0} {vds 0 2} {vgb 1 3}} magnitude
}

proc measure::worst_vce {devices data} {
    lassign [Extreme $devices $data npn {{vce 0 2}} largest] value path quantity time
    return [list $value $path $time]
}

proc measure::least_vcb {devices data} {
    lassign [Extreme $devices $data npn {{vcb 0 1}} least] value path quantity time
    return [list $value $path $time]
}

proc measure::largest_vbc {devices data} {
    lassign [Extreme $devices $data npn {{vbc 1 0}} largest] value path quantity time
    return [list $value $path $time]
}

proc measure::least_vds {devices data} {
    lassign [Extreme $devices $data nmos_lv {{vds 0 2}} least] value path quantity time
    return [list $value $path $time]
}

# Voltage of a flattened node at every time point; ground reads as 0 V.
proc measure::Wave {data node} {
    set columns [dict get $data columns]
    if {$node eq "0"} {
        return [lrepeat [llength [dict get $columns time]] 0.0]
    }
    if {![dict exists $columns v($node)]} {
        error "raw file has no vector v($node)"
    }
    return [dict get $columns v($node)]
}

# Scans the devices of the given kinds for the extreme of node differences
# {quantity plus minus}; sense is magnitude, largest or least.
# Returns {value path quantity time}; the first of equal values is kept.
proc measure::Extreme {devices data kinds quantities sense} {
    if {![dict exists $data columns time]} {
        error "raw data has no time vector"
    }
    set times [dict get $data columns time]

    set best {}
    set top -Inf
    set scanned 0
    foreach device $devices {
        if {[dict get $device kind] ni $kinds} {
            continue
        }
        set path [dict get $device path]
        incr scanned
        set waves {}
        foreach node [dict get $device nodes] {
            set wave [Wave $data $node]
            if {[llength $wave] != [llength $times]} {
                error "v($node) and time differ in length"
            }
            lappend waves $wave
        }
        # least is found as the largest of the negated difference
        foreach quantity $quantities {
            lassign $quantity name plus minus
            set high_wave [lindex $waves $plus]
            set low_wave [lindex $waves $minus]
            if {$sense eq "least"} {
                lassign [list $low_wave $high_wave] high_wave low_wave
            }
            foreach time $times high $high_wave low $low_wave {
                set value [expr {$high - $low}]
                if {$sense eq "magnitude"} {
                    set value [expr {abs($value)}]
                }
                if {$value > $top} {
                    set top $value
                    set best [list $path $name $time]
                }
            }
        }
    }
    if {$scanned == 0} {
        error "no devices of kind [join $kinds { or }]"
    }
    if {$best eq ""} {
        error "no time points in the raw data"
    }
    if {$sense eq "least"} {
        set top [expr {0.0 - $top}]
    }
    return [linsert $best 0 $top]
}

# Differential signal of two columns of read_raw

proc measure::difference {columns plus minus} {
    foreach name [list $plus $minus] {
        if {![dict exists $columns $name]} {
            error "no vector $name in the record"
        }
    }
    set result {}
    foreach a [dict get $columns $plus] b [dict get $columns $minus] {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# Runs of a piecewise-constant signal, such as a stepped source level. Returns
# {t_start t_end value} for each run at least min_length long, in time order.
proc measure::plateaus {times values min_length} {
    if {[llength $times] != [llength $values]} {
        error "times and values differ in length ([llength $times], [llength $values])"
    }
    set runs {}
    set start {}
    set level {}
    set last_time {}
    foreach time $times value $values {
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "non-numeric sample: time '$time', value '$value'"
        }
        if {$start ne "" && abs($value - $level) <= 1e-9 * max(abs($level), 1e-12)} {
            set last_time $time
            continue
        }
        if {$start ne "" && $last_time - $start >= $min_length} {
            lappend runs [list $start $last_time $level]
        }
        set start $time
        set level $value
        set last_time $time
    }
    if {$start ne "" && $last_time - $start >= $min_length} {
        lappend runs [list $start $last_time $level]
    }
    if {[llength $runs] == 0} {
        error "no level lasts $min_length s"
    }
    return $runs
}

# Sweep rows echoed by a deck

# Rows of a log, each echoed as "row name value name value ...". Returns one dict a row, in
# log order, and every row must hold each of the named columns.
proc measure::read_rows {path columns} {
    if {![file isfile $path]} {
        error "log not found: $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # plain decimal numbers only, so a nan or inf from a failed point is refused
    set number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    set rows {}
    set line_number 0
    foreach line $lines {
        incr line_number
        if {![regexp {^row(?:\s|$)} $line]} {
            continue
        }
        set words [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $words] == 0 || [llength $words] % 2 != 0} {
            error "garbled row at line $line_number: '$line'"
        }
        set row [dict create]
        foreach {name value} $words {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
                error "garbled column name '$name' at line $line_number: '$line'"
            }
            if {[dict exists $row $name]} {
                error "column $name appears twice at line $line_number"
            }
            if {![regexp $number $value]} {
                error "non-numeric $name '$value' at line $line_number"
            }
            dict set row $name $value
        }
        foreach column $columns {
            if {![dict exists $row $column]} {
                error "row at line $line_number has no column $column"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "no rows in $path"
    }
    return $rows
}

# Index of the row with the largest value of column; the first of equal values is kept.
proc measure::largest_row {rows column} {
    set best -1
    set index 0
    foreach row $rows {
        set value [RowValue $row $column $index]
        if {$best < 0 || $value > $top} {
            set best $index
            set top $value
        }
        incr index
    }
    if {$best < 0} {
        error "no rows"
    }
    return $best
}

# Index of the row whose column is nearest target; the first of equal distances is kept.
proc measure::nearest_row {rows column target} {
    if {![string is double -strict $target]} {
        error "target is not a number: '$target'"
    }
    set best -1
    set index 0
    foreach row $rows {
        set distance [expr {abs([RowValue $row $column $index] - $target)}]
        if {$best < 0 || $distance < $gap} {
            set best $index
            set gap $distance
        }
        incr index
    }
    if {$best < 0} {
        error "no rows"
    }
    return $best
}

# Index of the first row after row start whose column is below threshold
proc measure::first_row_below {rows column threshold start} {
    if {![string is double -strict $threshold]} {
        error "threshold is not a number: '$threshold'"
    }
    if {![string is integer -strict $start] || $start < 0 || $start >= [llength $rows]} {
        error "no row $start among [llength $rows] rows"
    }
    for {set index [expr {$start + 1}]} {$index < [llength $rows]} {incr index} {
        if {[RowValue [lindex $rows $index] $column $index] < $threshold} {
            return $index
        }
    }
    error "$column never falls below $threshold after row $start of [llength $rows]"
}

proc measure::RowValue {row column index} {
    if {![dict exists $row $column]} {
        error "row $index has no column $column"
    }
    set value [dict get $row $column]
    if {![string is double -strict $value]} {
        error "row $index: $column is not a number: '$value'"
    }
    return $value
}

# Device sets

# Devices of flatten inside cell and of one of kinds; an empty cell or kind list takes all.
proc measure::select {devices cell {kinds {}}} {
    set cell [string tolower $cell]
    set chosen {}
    foreach device $devices {
        if {$cell ne "" && $cell ni [dict get $device cells]} {
            continue
        }
        if {[llength $kinds] > 0 && [dict get $device kind] ni $kinds} {
            continue
        }
        lappend chosen $device
    }
    return $chosen
}

# The record of an .op as a single time point at 0 s, so the device voltage procedures can scan it
proc measure::operating_point {data} {
    set columns [dict get $data columns]
    if {[dict exists $columns time]} {
        error "the record has a time vector already, so it is not an operating point"
    }
    set count [llength [lindex [dict values $columns] 0]]
    if {$count != 1} {
        error "an operating point has one point, the record has $count"
    }
    return [dict create names [linsert [dict get $data names] 0 time] \
        columns [dict merge [dict create time {0.0}] $columns]]
}

# Whole text of a file that must be there

proc measure::read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A file in the run folder that the sign-off tool names in SIGNOFF_DIR

proc measure::run_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

# Quadrature balance of two phasors

# Takes the I and Q phasors {amplitude phase_deg} of one tone and the phase by which Q should
# lead I (+90 or -90). Returns {imbalance_db phase_error_deg q_lead_deg}: I over Q in dB, Q's
# lead less the one expected, and Q's lead itself, both phases wrapped into (-180, 180].
proc measure::quadrature {i_phasor q_phasor expected_lead} {
    foreach {label phasor} [list I $i_phasor Q $q_phasor] {
        if {[llength $phasor] != 2} {
            error "$label phasor is not {amplitude phase}: '$phasor'"
        }
        foreach number $phasor {
            if {![string is double -strict $number]} {
                error "$label phasor holds a non-number: '$number'"
            }
        }
        if {[lindex $phasor 0] <= 0} {
            error "$label amplitude is not positive: [lindex $phasor 0]"
        }
    }
    if {$expected_lead ni {90 -90}} {
        error "the expected lead must be 90 or -90: '$expected_lead'"
    }
    lassign $i_phasor amplitude_i phase_i
    lassign $q_phasor amplitude_q phase_q
    set lead [Wrap [expr {$phase_q - $phase_i}]]
    return [list [expr {20.0 * log10($amplitude_i / $amplitude_q)}] \
        [Wrap [expr {$lead - $expected_lead}]] $lead]
}

proc measure::Wrap {degrees} {
    set wrapped [expr {fmod($degrees, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}
