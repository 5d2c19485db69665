# Tests of benches/post/measure.tcl and the post scripts beside it

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root benches post measure.tcl]

# scratch folder, removed at the end
set temp_root [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temp_root measure-test-[pid]]
file delete -force $scratch
file mkdir [file join $scratch home]

# helpers

proc within {expected actual} {
    # expected holds a value and tolerance pair per element of actual; a non-numeric value must match exactly
    if {[llength $expected] != 2 * [llength $actual]} {
        return 0
    }
    foreach {value tolerance} $expected got $actual {
        if {[string is double -strict $value]} {
            if {![string is double -strict $got] || abs($got - $value) > $tolerance} {
                return 0
            }
        } elseif {$got ne $value} {
            return 0
        }
    }
    return 1
}
customMatch within within

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a deck in batch mode inside folder. HOME points at an empty folder, so no
# user start-up file changes the run.
proc run_ngspice {deck folder} {
    set saved_home [expr {[info exists ::env(HOME)] ? $::env(HOME) : ""}]
    set saved_dir [pwd]
    set ::env(HOME) [file join $::scratch home]
    cd $folder
    try {
        exec ngspice -b $deck >& [file join $folder ngspice.log]
    } finally {
        cd $saved_dir
        set ::env(HOME) $saved_home
    }
}

# The raw deck runs once; every read_raw test shares its output.
proc raw_folder {} {
    set folder [file join $::scratch raw]
    if {![file isdirectory $folder]} {
        file mkdir $folder
        run_ngspice [file join $::cases raw_deck.sp] $folder
    }
    return $folder
}

# Copy of tran.raw with one edit applied to its text
proc garbled {name script} {
    set text [read_file [file join [raw_folder] tran.raw]]
    set text [apply [list text $script] $text]
    return [write_file [file join $::scratch $name] $text]
}

proc device {path kind nodes {cells {}}} {
    dict create path $path kind $kind nodes $nodes cells $cells
}

# Hand-made result of read_raw, times 0, 1 and 2 ns
proc waves {args} {
    set columns [dict create time {0.0 1e-9 2e-9}]
    foreach {node values} $args {
        dict set columns v($node) $values
    }
    dict create names [dict keys $columns] columns $columns
}

# Jittered grid over 0 to 1.5 ns, about 1 ps a step
proc jittered_grid {} {
    expr {srand(20240)}
    set times {}
    for {set time 0.0} {$time < 1.5e-9} {set time [expr {$time + 1e-12 * (0.6 + 0.8 * rand())}]} {
        lappend times $time
    }
    return $times
}

proc wave_of {times script} {
    set pi [expr {acos(-1.0)}]
    lmap t $times {expr $script}
}

# read_raw

test read_raw-1.1 {vector names of a real file in file order, lower case} -body {
    dict get [measure::read_raw [file join [raw_folder] tran.raw]] names
} -result {time v(in) v(out) i(v1) v(xlad.tap)}

test read_raw-1.2 {the sine source and the divider tap inside the subcircuit} -body {
    set data [measure::read_raw [file join [raw_folder] tran.raw]]
    set columns [dict get $data columns]
    set worst_source 0.0
    set worst_tap 0.0
    foreach time [dict get $columns time] in [dict get $columns v(in)] tap [dict get $columns v(xlad.tap)] {
        set expected [expr {sin(2.0 * acos(-1.0) * 1e9 * $time)}]
        set worst_source [expr {max($worst_source, abs($in - $expected))}]
        set worst_tap [expr {max($worst_tap, abs($tap - 0.75 * $in))}]
    }
    list [lindex [dict get $columns time] 0] [lindex [dict get $columns time] end] \
        [expr {$worst_source < 1e-9}] [expr {$worst_tap < 1e-9}]
} -match within -result {0 0 2e-9 1e-21 1 0 1 0}

test read_raw-1.3 {hand-written fragment, values exactly as written} -body {
    set data [measure::read_raw [file join $cases tiny.raw]]
    list [dict get $data names] {*}[dict get $data columns time] \
        {*}[dict get $data columns v(in)] {*}[dict get $data columns v(xdut.mid)]
} -match within -result {
    {time v(in) v(xdut.mid)} {}
    0 0 1e-9 0 2e-9 0
    1 0 -2.5 0 0.75 0
    0.5 0 1.25 0 -0.375 0
}

test read_raw-2.1 {missing file} -body {
    measure::read_raw [file join $scratch absent.raw]
} -returnCodes error -match glob -result {raw file not found*}

test read_raw-2.2 {AC data is complex} -body {
    measure::read_raw [file join [raw_folder] ac.raw]
} -returnCodes error -match glob -result {raw data is not real*}

test read_raw-2.3 {a second plot} -body {
    measure::read_raw [file join [raw_folder] two.raw]
} -returnCodes error -match glob -result {*more than one plot*}

test read_raw-2.4 {truncated inside a point} -body {
    measure::read_raw [garbled cut_lines.raw {
        join [lrange [split $text \n] 0 end-4] \n
    }]
} -returnCodes error -match glob -result {raw file truncated*}

test read_raw-2.5 {truncated inside the last number} -body {
    measure::read_raw [garbled cut_number.raw {string range [string trimright $text \n] 0 end-1}]
} -returnCodes error -match glob -result {raw file truncated*}

test read_raw-2.6 {a letter in a number} -body {
    measure::read_raw [garbled letter.raw {
        regsub {(\n\t-?[0-9]\.[0-9]{5})[0-9]} $text {\1x} text
        return $text
    }]
} -returnCodes error -match glob -result {non-numeric value*}

test read_raw-2.7 {point count one above the data} -body {
    measure::read_raw [garbled points_above.raw {
        regexp {No. Points: (\d+)} $text -> count
        string map [list "No. Points: $count" "No. Points: [expr {$count + 1}]"] $text
    }]
} -returnCodes error -match glob -result {raw file truncated: * of * points*}

test read_raw-2.8 {point count one below the data} -body {
    measure::read_raw [garbled points_below.raw {
        regexp {No. Points: (\d+)} $text -> count
        string map [list "No. Points: $count" "No. Points: [expr {$count - 1}]"] $text
    }]
} -returnCodes error -match glob -result {data beyond the declared * points*}

test read_raw-2.9 {header without Flags} -body {
    measure::read_raw [garbled no_flags.raw {
        regsub {Flags: real\n} $text {} text
        return $text
    }]
} -returnCodes error -match glob -result {raw header lacks 'Flags'*}

test read_raw-2.10 {header without the point count} -body {
    measure::read_raw [garbled no_points.raw {
        regsub {No. Points: \d+\n} $text {} text
        return $text
    }]
} -returnCodes error -match glob -result {raw header lacks 'No. Points'*}

test read_raw-2.11 {every value of a point on one line} -body {
    measure::read_raw [file join $cases garbled.raw]
} -returnCodes error -match glob -result {garbled line*point 0*}

test read_raw-2.12 {not a raw file at all} -body {
    measure::read_raw [file join $cases raw_deck.sp]
} -returnCodes error -match glob -result {not an ASCII raw file*}

# fourier

test fourier-1.1 {DC, 2 GHz sine and 24 GHz cosine on a jittered grid} -body {
    set times [jittered_grid]
    set values [wave_of $times {0.3 + 0.1 * sin(2*$pi*2e9*$t) + 0.05 * cos(2*$pi*24e9*$t + $pi/6)}]
    concat \
        [lindex [measure::fourier $times $values 2e9 0 0.2501e-9 1.2501e-9] 0] \
        [measure::fourier $times $values 2e9 1 0.2501e-9 1.2501e-9] \
        [lindex [measure::fourier $times $values 2e9 2 0.2501e-9 1.2501e-9] 0] \
        [measure::fourier $times $values 2e9 12 0.2501e-9 1.2501e-9]
} -match within -result {0.3 1e-4  0.1 2e-4 -90 0.1  0 2e-4  0.05 2e-4 30 0.1}

test fourier-1.2 {a cosine has phase 0, a negated sine +90 degrees} -body {
    set times [jittered_grid]
    concat \
        [measure::fourier $times [wave_of $times {0.2 * cos(2*$pi*2e9*$t)}] 2e9 1 0.0 1e-9] \
        [measure::fourier $times [wave_of $times {-0.2 * sin(2*$pi*2e9*$t)}] 2e9 1 0.0 1e-9]
} -match within -result {0.2 2e-4 0 0.1 0.2 2e-4 90 0.1}

test fourier-1.3 {window ends between samples are interpolated} -body {
    # uniform 1 ps grid, window 0.4 ps off it
    set times {}
    for {set index 0} {$index <= 1500} {incr index} {
        lappend times [expr {$index * 1e-12}]
    }
    set values [wave_of $times {1.0 + 0.5 * cos(2*$pi*2e9*$t)}]
    concat [measure::fourier $times $values 2e9 0 0.1004e-9 0.6004e-9] \
        [measure::fourier $times $values 2e9 1 0.1004e-9 0.6004e-9]
} -match within -result {1.0 1e-5 0 0 0.5 1e-4 0 0.1}

test fourier-1.4 {mean of a ramp is exact with both window ends between samples} -body {
    # 25 ps grid, so a window end taken from the nearest sample moves the mean by about 1e-4
    set times {}
    for {set index 0} {$index <= 80} {incr index} {
        lappend times [expr {$index * 25e-12}]
    }
    set values [wave_of $times {$t * 1e9}]
    measure::fourier $times $values 1e9 0 0.0125e-9 1.0125e-9
} -match within -result {0.5125 1e-9 0 0}

test fourier-2.1 {unequal lengths} -body {
    measure::fourier {0 1 2} {0 1} 1 1 0 1
} -returnCodes error -match glob -result {times and values differ in length*}

test fourier-2.2 {window starts before the data} -body {
    set times [jittered_grid]
    measure::fourier $times [wave_of $times {1.0}] 2e9 1 -0.5e-9 0.5e-9
} -returnCodes error -match glob -result {window * outside the data*}

test fourier-2.3 {window ends after the data} -body {
    set times [jittered_grid]
    measure::fourier $times [wave_of $times {1.0}] 2e9 1 1.0e-9 2.0e-9
} -returnCodes error -match glob -result {window * outside the data*}

test fourier-2.4 {window of one and a half periods} -body {
    set times [jittered_grid]
    measure::fourier $times [wave_of $times {1.0}] 2e9 1 0.0 0.75e-9
} -returnCodes error -match glob -result {*not a whole number}

test fourier-2.5 {window 1e-5 off a whole number of periods} -body {
    set times [jittered_grid]
    measure::fourier $times [wave_of $times {1.0}] 2e9 1 0.0 1.00001e-9
} -returnCodes error -match glob -result {*not a whole number}

test fourier-2.6 {too few samples for the harmonic} -body {
    set times {}
    for {set index 0} {$index <= 150} {incr index} {
        lappend times [expr {$index * 1e-11}]
    }
    measure::fourier $times [wave_of $times {1.0}] 2e9 12 0.0 1e-9
} -returnCodes error -match glob -result {* samples in the window, harmonic 12 needs 480}

test fourier-2.7 {time steps back} -body {
    set times [jittered_grid]
    set times [lreplace $times 100 101 [lindex $times 101] [lindex $times 100]]
    measure::fourier $times [wave_of $times {1.0}] 2e9 1 0.0 1e-9
} -returnCodes error -match glob -result {time does not increase*}

test fourier-2.8 {a garbled value} -body {
    set times [jittered_grid]
    set values [lreplace [wave_of $times {1.0}] 50 50 1.0x]
    measure::fourier $times $values 2e9 1 0.0 1e-9
} -returnCodes error -match glob -result {non-numeric sample*}

# p1db

test p1db-1.1 {crossing interpolated between the two steps around it} -body {
    measure::p1db {-30 -28 -26 -24 -22 -20 -18 -16 -14 -12} \
        {10.0 10.0 10.0 10.0 9.9 9.8 9.6 9.4 8.6 7.5}
} -match within -result {-15.0 1e-9}

test p1db-1.2 {small-signal gain is the first step, not the peak of an expansion} -body {
    measure::p1db {-20 -15 -10 -5 0} {10.0 10.5 10.2 9.5 8.5}
} -match within -result {-2.5 1e-9}

test p1db-1.3 {first crossing wins over a later one} -body {
    measure::p1db {-20 -18 -16 -14 -12 -10} {10.0 9.5 8.5 9.5 8.0 7.0}
} -match within -result {-17.0 1e-9}

test p1db-1.4 {a step exactly 1 dB down} -body {
    measure::p1db {-20 -18 -16 -14} {10.0 9.5 9.0 8.0}
} -match within -result {-16.0 1e-9}

test p1db-2.1 {sweep ends before compression} -body {
    measure::p1db {-30 -25 -20 -15 -10} {10.0 10.0 9.8 9.5 9.1}
} -returnCodes error -match glob -result {gain never falls 1 dB below*}

test p1db-2.2 {lengths differ} -body {
    measure::p1db {-30 -25 -20} {10.0 9.0}
} -returnCodes error -match glob -result {*differ in length*}

test p1db-2.3 {two steps only} -body {
    measure::p1db {-30 -20} {10.0 8.0}
} -returnCodes error -match glob -result {*at least 3 steps*}

test p1db-2.4 {input powers in descending order} -body {
    measure::p1db {-10 -20 -30} {8.0 9.5 10.0}
} -returnCodes error -match glob -result {*not in ascending order*}

test p1db-2.5 {a repeated input power} -body {
    measure::p1db {-30 -20 -20 -10} {10.0 9.5 9.4 8.0}
} -returnCodes error -match glob -result {*not in ascending order*}

test p1db-2.6 {a garbled gain} -body {
    measure::p1db {-30 -20 -10} {10.0 9,5 8.0}
} -returnCodes error -match glob -result {non-numeric step*}

# flatten

test flatten-1.1 {two cell levels, includes, comments, continuations, case} -body {
    # run from elsewhere, so the include resolves against the deck's own folder
    set saved [pwd]
    cd $scratch
    try {
        join [measure::flatten [file join $cases flatten_top.sp]] \n
    } finally {
        cd $saved
    }
} -result [join {
    {path xdut.xgm.xpair_p kind nmos_lv nodes {xdut.e_p rf_p xdut.xgm.tail 0} cells {mixer gm_stage}}
    {path xdut.xgm.xpair_n kind nmos_lv nodes {xdut.e_n rf_n xdut.xgm.tail 0} cells {mixer gm_stage}}
    {path xdut.xgm.xtail kind nmos_hv nodes {xdut.xgm.tail xdut.xgm.bias 0 0} cells {mixer gm_stage}}
    {path xdut.xquad.xq1 kind npn nodes {if_p lo_p xdut.e_p sub} cells {mixer quad}}
    {path xdut.xquad.xq2 kind npn nodes {if_n lo_n xdut.e_p sub} cells {mixer quad}}
    {path xref kind pmos_lv nodes {vdd ref 0 0} cells {}}
} \n]

test flatten-2.1 {missing deck} -body {
    measure::flatten [file join $scratch absent.sp]
} -returnCodes error -match glob -result {deck not found*}

test flatten-2.2 {missing include} -body {
    measure::flatten [write_file [file join $scratch lost_include.sp] \
        "* deck\n.include lost_cells.spice\nxm1 d g s 0 sg13_lv_nmos\n.end\n"]
} -returnCodes error -match glob -result {deck not found*lost_cells.spice}

test flatten-2.3 {an undefined subcircuit} -body {
    measure::flatten [write_file [file join $scratch undefined.sp] \
        "* deck\nxdut a b c mystery_cell w=1u\n.end\n"]
} -returnCodes error -match glob -result {*xdut instances mystery_cell, which is neither defined nor a kit device}

test flatten-2.4 {node count against the ports} -body {
    measure::flatten [write_file [file join $scratch node_count.sp] \
        "* deck\n.subckt pair a b\nxm1 a b 0 0 sg13_lv_nmos\n.ends\nxp a b c pair\n.end\n"]
} -returnCodes error -match glob -result {*xp has 3 nodes, pair has 2 ports}

test flatten-2.5 {a kit device with three nodes} -body {
    measure::flatten [write_file [file join $scratch kit_nodes.sp] \
        "* deck\nxq1 c b e npn13G2\n.end\n"]
} -returnCodes error -match glob -result {*xq1 has 3 nodes, npn13g2 needs 4}

test flatten-2.6 {a subcircuit left open} -body {
    measure::flatten [write_file [file join $scratch open.sp] \
        "* deck\n.subckt pair a b\nxm1 a b 0 0 sg13_lv_nmos\nxp a b pair\n.end\n"]
} -returnCodes error -match glob -result {*pair has no .ends}

test flatten-2.7 {a library section left open} -body {
    measure::flatten [write_file [file join $scratch open_library.sp] \
        "* deck\n.lib models.lib\nxm1 d g s 0 sg13_lv_nmos\n.end\n"]
} -returnCodes error -match glob -result {*library section without .endl}

# device stress

set mos_data [waves \
    d1 {0.6 0.8 0.7} g1 {1.0 1.1 0.9} s1 {0.0 0.0 0.0} \
    d2 {2.0 1.6 2.0} g2 {1.2 1.0 1.2} s2 {2.4 2.4 2.4} b2 {2.4 2.4 2.4} \
    dh {3.0 3.0 3.0}]
set mos_low [device xa.xm1 nmos_lv {d1 g1 s1 0} {amp}]
set mos_high [device xb.xm2 pmos_lv {d2 g2 s2 b2} {buffer}]
set mos_others [list [device xhv nmos_hv {dh g1 0 0}] [device xq npn {dh g1 0 0}]]

test worst_mos-1.1 {worst device last} -body {
    measure::worst_mos [list {*}$mos_others $mos_low $mos_high] $mos_data
} -match within -result {1.4 1e-12 xb.xm2 {} vgs {} 1e-9 0}

test worst_mos-1.2 {worst device first} -body {
    measure::worst_mos [list $mos_high $mos_low {*}$mos_others] $mos_data
} -match within -result {1.4 1e-12 xb.xm2 {} vgs {} 1e-9 0}

test worst_mos-1.3 {each quantity from its own two nodes} -body {
    set found {}
    foreach {d g s b} {
        1.0 1.2 -0.1 0.5
        -0.1 1.2 0.5 0.5
        1.3 0.6 0.0 0.2
        0.5 0.9 0.5 -0.4
    } {
        set data [waves d [list 0 $d 0] g [list 0 $g 0] s [list 0 $s 0] b [list 0 $b 0]]
        lappend found {*}[lrange [measure::worst_mos [list [device xm nmos_lv {d g s b}]] $data] 0 2]
    }
    set found
} -match within -result {
    1.3 1e-12 xm {} vgs {}
    1.3 1e-12 xm {} vgd {}
    1.3 1e-12 xm {} vds {}
    1.3 1e-12 xm {} vgb {}
}

test worst_mos-2.1 {no low-voltage MOS} -body {
    measure::worst_mos $mos_others $mos_data
} -returnCodes error -match glob -result {no devices of kind nmos_lv or pmos_lv}

test worst_mos-2.2 {a node the raw file lacks} -body {
    measure::worst_mos [list [device xm nmos_lv {d1 g1 lost 0}]] $mos_data
} -returnCodes error -result {raw file has no vector v(lost)}

set npn_data [waves \
    c1 {1.6 1.2 1.0} b1 {0.9 0.9 1.1} e1 {0.2 0.2 0.2} \
    c2 {0.3 1.4 1.3} b2 {0.8 0.9 0.8} e2 {1.9 0.4 0.1} \
    c3 {0.1 0.1 0.1} b3 {0.9 0.9 0.9}]
set npn_one [device xdut.xquad.xq1 npn {c1 b1 e1 0} {mixer quad}]
set npn_two [device xdut.xquad.xq2 npn {c2 b2 e2 0} {mixer quad}]

test worst_vce-1.1 {largest collector minus emitter, worst device first} -body {
    # xq2 is reversed by 1.6 V at 0 ns, which must not count as a large VCE
    measure::worst_vce [list $npn_one $npn_two] $npn_data
} -match within -result {1.4 1e-12 xdut.xquad.xq1 {} 0 0}

test worst_vce-1.2 {worst device last} -body {
    set changed $npn_data
    dict set changed columns v(c2) {0.3 1.4 1.7}
    measure::worst_vce [list $npn_one $npn_two] $changed
} -match within -result {1.6 1e-12 xdut.xquad.xq2 {} 2e-9 0}

test worst_vce-2.1 {no npn} -body {
    measure::worst_vce [list $mos_low] $mos_data
} -returnCodes error -match glob -result {no devices of kind npn}

# device selection by terminal nets

set quad_one [device xdut.xcore.xquad.xq1a npn {xdut.cp xdut.qbp xdut.xcore.dp 0} {mixer core quad}]
set quad_two [device xdut.xcore.xxquad_xq4b npn {xdut.CN xdut.QBP xdut.xcore.DN 0} {mixer core}]
set not_quad [list \
    [device xdut.xlo.xq1 npn {xdut.qbn lop xdut.xlo.tail 0} {mixer lo_buffer}] \
    [device xdut.xef.xqfp npn {vdd xdut.cp ifp 0} {mixer ef_out}] \
    [device xswapped npn {xdut.qbp xdut.cp xdut.xcore.dp 0}] \
    [device xsuffix npn {xdut.xcore.cp_1 xdut.qbp xdut.xcore.dp 0}] \
    [device xprefix npn {xdut.xcp xdut.qbp xdut.xcore.dp 0}] \
    [device xmos nmos_lv {xdut.cp xdut.qbp 0 0}]]

set pair_one [device xdut.xcore.xgm.xpairp nmos_lv {xdut.xcore.dp rfp xdut.xcore.xgm.x 0} {mixer core gm_stage}]
set pair_two [device xdut.xcore.x7 nmos_lv {xdut.xcore.dn rfn xdut.xcore.xgm_x 0} {mixer core}]
set not_pair [list \
    [device xdut.xcore.x8 nmos_lv {xdut.xcore.dp 0 xdut.xcore.dp 0} {mixer core}] \
    [device xdut.xcore.x9 nmos_lv {xdut.xcore.xgm_x xdut.vtail 0 0} {mixer core}] \
    [device xpmos pmos_lv {xdut.xcore.dp rfp vdd vdd}] \
    [device xother nmos_lv {ifp rfp 0 0}]]

test on_nets-1.1 {quad switches by collector and base, in any case and at any level} -body {
    lmap device [measure::on_nets [list {*}$not_quad $quad_one $quad_two] npn {c {cp cn} b {qbp qbn}}] {
        dict get $device path
    }
} -result {xdut.xcore.xquad.xq1a xdut.xcore.xxquad_xq4b}

test on_nets-1.2 {pair devices by drain and gate; dummy, tail and others left out} -body {
    lmap device [measure::on_nets [list $pair_one {*}$not_pair $pair_two] nmos_lv {d {dp dn} g {rfp rfn}}] {
        dict get $device path
    }
} -result {xdut.xcore.xgm.xpairp xdut.xcore.x7}

test on_nets-1.3 {terminal and net names in upper case} -body {
    lmap device [measure::on_nets [list $quad_two {*}$not_quad] npn {C {CP CN} B {QBP QBN}}] {
        dict get $device path
    }
} -result {xdut.xcore.xxquad_xq4b}

test on_nets-2.1 {no device on the nets} -body {
    measure::on_nets $not_quad npn {c {cp cn} b {qbp qbn}}
} -returnCodes error -result {no npn with c on cp or cn and b on qbp or qbn}

test on_nets-2.2 {a terminal the kind does not have} -body {
    measure::on_nets [list $quad_one] npn {g {rfp rfn}}
} -returnCodes error -result {npn has no terminal g (its terminals are c, b, e, bn)}

test on_nets-2.3 {a kind no kit device has} -body {
    measure::on_nets [list $quad_one] pnp {c {cp}}
} -returnCodes error -result {no kit device of kind pnp}

test on_nets-2.4 {a terminal without its nets} -body {
    measure::on_nets [list $quad_one] npn {c {cp cn} b}
} -returnCodes error -match glob -result {terminals must be pairs*}

# headroom

set quad_data [waves \
    xdut.cp {1.6 1.2 1.0} xdut.qbp {0.9 0.9 1.1} xdut.xcore.dp {0.2 0.2 0.2} \
    xdut.cn {0.3 1.4 1.3} xdut.qbn {0.8 0.9 0.8} xdut.xcore.dn {0.1 0.1 0.1}]
set quad_p [device xdut.xcore.x1 npn {xdut.cp xdut.qbp xdut.xcore.dp 0}]
set quad_n [device xdut.xcore.x2 npn {xdut.cn xdut.qbn xdut.xcore.dn 0}]

test least_vcb-1.1 {least collector minus base, worst device first} -body {
    measure::least_vcb [list $quad_n $quad_p] $quad_data
} -match within -result {-0.5 1e-12 xdut.xcore.x2 {} 0 0}

test least_vcb-1.2 {worst device last} -body {
    set changed $quad_data
    dict set changed columns v(xdut.cp) {1.6 1.2 0.5}
    measure::least_vcb [list $quad_n $quad_p] $changed
} -match within -result {-0.6 1e-12 xdut.xcore.x1 {} 2e-9 0}

test least_vcb-2.1 {no npn} -body {
    measure::least_vcb [list $pair_one] $quad_data
} -returnCodes error -match glob -result {no devices of kind npn}

set pair_data [waves \
    xdut.xcore.dp {0.9 0.5 0.8} xdut.xcore.dn {0.9 0.7 0.4} xdut.xcore.x {0.3 0.2 0.3} rfp {1 1 1} rfn {1 1 1}]
set pair_p [device xdut.xcore.x3 nmos_lv {xdut.xcore.dp rfp xdut.xcore.x 0}]
set pair_n [device xdut.xcore.x4 nmos_lv {xdut.xcore.dn rfn xdut.xcore.x 0}]

test least_vds-1.1 {least VDS, worst device first} -body {
    measure::least_vds [list $pair_n $pair_p] $pair_data
} -match within -result {0.1 1e-12 xdut.xcore.x4 {} 2e-9 0}

test least_vds-1.2 {worst device last} -body {
    set changed $pair_data
    dict set changed columns v(xdut.xcore.dp) {0.9 0.25 0.8}
    measure::least_vds [list $pair_n $pair_p] $changed
} -match within -result {0.05 1e-12 xdut.xcore.x3 {} 1e-9 0}

test least_vds-1.3 {of two equal values the first device is kept} -body {
    set data [waves xdut.xcore.dp {0.4 0.4 0.4} xdut.xcore.dn {0.4 0.4 0.4} xdut.xcore.x {0 0 0} \
        rfp {1 1 1} rfn {1 1 1}]
    list [lindex [measure::least_vds [list $pair_n $pair_p] $data] 1] \
        [lindex [measure::least_vds [list $pair_p $pair_n] $data] 1]
} -result {xdut.xcore.x4 xdut.xcore.x3}

test least_vds-2.1 {an empty device list} -body {
    measure::least_vds {} $pair_data
} -returnCodes error -match glob -result {no devices*}

# stress.tcl from end to end: the stand-in deck runs in ngspice, then the post script
# reads the run folder as the sign-off tool leaves it

proc run_stress {folder} {
    set saved_dir [pwd]
    set saved_signoff [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $folder
    cd $::root
    set status 0
    try {
        exec [info nameofexecutable] [file join benches post stress.tcl] \
            > [file join $::scratch stress.out] 2> [file join $::scratch stress.err]
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $saved_dir
        set ::env(SIGNOFF_DIR) $saved_signoff
    }
    list $status [read_file [file join $::scratch stress.out]] \
        [string trim [read_file [file join $::scratch stress.err]]]
}

# Status, stderr, each figure and its value, then the lines without '=' joined
proc stress_figures {folder} {
    lassign [run_stress $folder] status output errors
    set figures {}
    set notes {}
    foreach line [split [string trim $output] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend figures $name $value
        } elseif {[string first = $line] < 0} {
            lappend notes [string trim $line]
        }
    }
    list $status $errors {*}$figures [join $notes \n]
}

# Expected figures from the waveforms in tests/cases/stress/run.sp:
#   vcb_min_v       xq2 cn - qbn = 1.6 - 1.85 at 2 ns
#   mos_v_max_v     xmp |qbn - vdd| = |1.3 - 2.6| at 1 ns (VDS)
#   vce_max_v       xq5 vdd - out = 2.7 - 1.8 / 2 at 0 ns (ef_out halves cp)
#   vds_pair_min_v  xpair_p dp - tail = 0.8 - 0.35 at 1 ns
test stress-1.1 {figures of the stand-in bench, worked out from its waveforms} -body {
    set folder [file join $scratch stress_run]
    file mkdir $folder
    file copy -force [file join $cases stress run.sp] [file join $cases stress cells.spice] $folder
    run_ngspice run.sp $folder
    stress_figures $folder
} -match within -result [list \
    0 0 {} {} \
    vcb_min_v {} -0.25 1e-6 mos_v_max_v {} 1.3 1e-6 \
    vce_max_v {} 1.8 1e-6 vds_pair_min_v {} 0.45 1e-6 \
    [join {
        {vcb_min_v from xdut.xquad.xq2 vcb at 2e-09 s}
        {mos_v_max_v from xdut.xmp vds at 1e-09 s}
        {vce_max_v from xdut.xbuf.xq5 vce at 0 s}
        {vds_pair_min_v from xdut.xgm.xpair_p vds at 1e-09 s}
        {4 quad switches and 2 pair devices found by their nets}
    } \n] {}]

test stress-2.1 {a run folder without the raw file prints no figure} -body {
    set folder [file join $scratch stress_empty]
    file mkdir $folder
    file copy -force [file join $cases stress run.sp] [file join $cases stress cells.spice] $folder
    run_stress $folder
} -match glob -result {1 {} {stress: raw file not found*stress.raw}}

test stress-2.2 {a garbled raw file prints no figure} -body {
    set folder [file join $scratch stress_garbled]
    file mkdir $folder
    file copy -force [file join $cases stress run.sp] [file join $cases stress cells.spice] $folder
    file copy -force [file join $cases garbled.raw] [file join $folder stress.raw]
    run_stress $folder
} -match glob -result {1 {} {stress: garbled line*}}

# Run folder holding the hand-made record over the extracted core, its cells edited by script
proc extracted_folder {name {script {}}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach file {run.sp stress.raw} {
        file copy -force [file join $::cases extracted $file] $folder
    }
    set cells [read_file [file join $::cases extracted cells.spice]]
    if {$script ne ""} {
        set cells [apply [list text $script] $cells]
    }
    write_file [file join $folder cells.spice] $cells
    return $folder
}

# Expected figures from tests/cases/extracted/stress.raw over its flat, renumbered core:
#   vcb_min_v       Xxquad_xq4a cn - qbp = 1.92 - 1.80 at 1 ns; the LO buffer's xq1 and xq2
#                   reach -0.30 (qbn - lop at 1 ns) and must be left out
#   mos_v_max_v     bias xm1 VGS iref = 1.15 at 1 ns; the hv device's 2.5 V does not count
#   vce_max_v       follower xqfp vdd - ifp = 2.5 - 0.85 at 1 ns
#   vds_pair_min_v  X1 dn - xgm_x = 0.85 - 0.32 at 1 ns; the shorted dummy X4 (0 V) and the
#                   tail X5 (0.28 V) are not pair devices
test stress-3.1 {figures over the extracted core, worked out from the hand-made record} -body {
    stress_figures [extracted_folder extracted]
} -match within -result [list \
    0 0 {} {} \
    vcb_min_v {} 0.12 1e-9 mos_v_max_v {} 1.15 1e-9 \
    vce_max_v {} 1.65 1e-9 vds_pair_min_v {} 0.53 1e-9 \
    [join {
        {vcb_min_v from xdut.xcore.xxquad_xq4a vcb at 1e-09 s}
        {mos_v_max_v from xdut.xbias.xm1 vgs at 1e-09 s}
        {vce_max_v from xdut.xef.xqfp vce at 1e-09 s}
        {vds_pair_min_v from xdut.xcore.x1 vds at 1e-09 s}
        {4 quad switches and 4 pair devices found by their nets}
    } \n] {}]

test stress-3.2 {an extracted core whose quad bases lost their nets prints no figure} -body {
    run_stress [extracted_folder extracted_no_quad {
        string map {{CP QBP DP} {CP a_n7_n90# DP} {CN QBN DP} {CN a_n7_n91# DP}
            {CP QBN DN} {CP a_n7_n91# DN} {CN QBP DN} {CN a_n7_n90# DN}} $text
    }]
} -result {1 {} {stress: no npn with c on cp or cn and b on qbp or qbn}}

test stress-3.3 {an extracted core whose pair gates lost their nets prints no figure} -body {
    run_stress [extracted_folder extracted_no_pair {
        string map {{DP RFP xgm_x} {DP a_n7_n92# xgm_x} {DN RFN xgm_x} {DN a_n7_n93# xgm_x}} $text
    }]
} -result {1 {} {stress: no nmos_lv with d on dp or dn and g on rfp or rfn}}

test stress-3.4 {a record without a node of the extracted core prints no figure} -body {
    set folder [extracted_folder extracted_lost_node]
    set raw [read_file [file join $folder stress.raw]]
    write_file [file join $folder stress.raw] [string map {v(xdut.xcore.xgm_x) v(xdut.xcore.xgm.x)} $raw]
    run_stress $folder
} -result {1 {} {stress: raw file has no vector v(xdut.xcore.xgm_x)}}

# difference

test difference-1.1 {plus minus minus, sample by sample} -body {
    measure::difference {v(a) {1 2 3} v(b) {0.5 0.5 4}} v(a) v(b)
} -match within -result {0.5 1e-12 1.5 1e-12 -1.0 1e-12}

test difference-2.1 {a vector the record lacks} -body {
    measure::difference {v(a) {1 2 3}} v(a) v(c)
} -returnCodes error -match glob -result {no vector v(c)*}

# plateaus

test plateaus-1.1 {three levels with ramps between, the short one left out} -body {
    set times  {0 1 2 2.1 3 4 4.1 4.5 4.6 6 8}
    set values {1 1 1 1.5 2 2 2.5 3 3.5 4 4}
    measure::plateaus $times $values 1.5
} -result {{0 2 1} {6 8 4}}

test plateaus-1.2 {a level held to the end of the record} -body {
    measure::plateaus {0 1 1.1 5} {0.2 0.2 0.4 0.4} 3
} -result {{1.1 5 0.4}}

test plateaus-2.1 {no level lasts long enough} -body {
    measure::plateaus {0 1 2 3} {0 1 2 3} 0.5
} -returnCodes error -match glob -result {no level lasts*}

test plateaus-2.2 {lengths differ} -body {
    measure::plateaus {0 1 2} {1 1} 0.5
} -returnCodes error -match glob -result {*differ in length*}

test plateaus-2.3 {a garbled sample} -body {
    measure::plateaus {0 1 2} {1 x 1} 0.5
} -returnCodes error -match glob -result {non-numeric sample*}

# read_rows

set rows_log [write_file [file join $scratch rows.log] [join {
    {Doing analysis at TEMP = 27.000000 and TNOM = 27.000000}
    {row vgs 0.5 j_ma_um 0.003948 ft_ghz 8.20439 gm_id 16.2516}
    {rows of the sweep follow}
    {No. of Data Rows : 1}
    {row vgs 0.85 j_ma_um 0.09972 ft_ghz 53.0896 gm_id 5.1948 extra -1e-3}
    {  row vgs 0.9 is indented, so not a row}
    {row vgs 1.21 j_ma_um .342445 ft_ghz 71.3846 gm_id 2.21049}
    {}
} \n]]

proc rows_of {name text} {
    measure::read_rows [write_file [file join $::scratch $name] $text] {vgs ft_ghz}
}

test read_rows-1.1 {rows in log order, other lines skipped, values as written} -body {
    measure::read_rows $rows_log {vgs j_ma_um ft_ghz gm_id}
} -result [list \
    {vgs 0.5 j_ma_um 0.003948 ft_ghz 8.20439 gm_id 16.2516} \
    {vgs 0.85 j_ma_um 0.09972 ft_ghz 53.0896 gm_id 5.1948 extra -1e-3} \
    {vgs 1.21 j_ma_um .342445 ft_ghz 71.3846 gm_id 2.21049}]

test read_rows-1.2 {no column asked for} -body {
    llength [measure::read_rows $rows_log {}]
} -result 3

test read_rows-2.1 {missing log} -body {
    measure::read_rows [file join $scratch absent.log] {vgs}
} -returnCodes error -match glob -result {log not found*}

test read_rows-2.2 {a log without rows} -body {
    rows_of no_rows.log "Doing analysis at TEMP = 27.000000\nrowing = 3\n"
} -returnCodes error -match glob -result {no rows in *no_rows.log}

test read_rows-2.3 {a row cut after a column name} -body {
    rows_of cut_row.log "row vgs 0.5 ft_ghz 8.2\nrow vgs 0.51 ft_ghz\n"
} -returnCodes error -match glob -result {garbled row at line 2*}

test read_rows-2.4 {a row that lacks a column} -body {
    rows_of lacking.log "row vgs 0.5 ft_ghz 8.2\nrow vgs 0.51 gm_id 9.0\n"
} -returnCodes error -result {row at line 2 has no column ft_ghz}

test read_rows-2.5 {nan from a failed point} -body {
    rows_of nan.log "row vgs 0.5 ft_ghz nan\n"
} -returnCodes error -match glob -result {non-numeric ft_ghz 'nan' at line 1}

test read_rows-2.6 {a column twice in one row} -body {
    rows_of twice.log "row vgs 0.5 ft_ghz 8.2 vgs 0.6\n"
} -returnCodes error -match glob -result {column vgs appears twice at line 1}

test read_rows-2.7 {a bare row line} -body {
    rows_of bare.log "row\n"
} -returnCodes error -match glob -result {garbled row at line 1*}

test read_rows-2.8 {values and names swapped} -body {
    rows_of swapped.log "row 0.5 vgs 8.2 ft_ghz\n"
} -returnCodes error -match glob -result {garbled column name '0.5'*}

# row selection

proc column_rows {column values} {
    lmap value $values {dict create $column $value}
}

test largest_row-1.1 {largest first, last and in the middle} -body {
    list [measure::largest_row [column_rows ft {71.4 53.1 8.2}] ft] \
        [measure::largest_row [column_rows ft {8.2 53.1 71.4}] ft] \
        [measure::largest_row [column_rows ft {8.2 71.4 53.1}] ft]
} -result {0 2 1}

test largest_row-1.2 {negative values: the largest, not the largest magnitude} -body {
    measure::largest_row [column_rows gain {-3.0 -0.5 -2.0}] gain
} -result 1

test largest_row-1.3 {of equal values the first is kept} -body {
    measure::largest_row [column_rows ft {5 7 7 1}] ft
} -result 1

test largest_row-2.1 {no rows} -body {
    measure::largest_row {} ft
} -returnCodes error -result {no rows}

test largest_row-2.2 {a row without the column} -body {
    measure::largest_row [list {ft 1} {gm 2}] ft
} -returnCodes error -result {row 1 has no column ft}

test nearest_row-1.1 {nearest above and below the target, in both orders} -body {
    list [measure::nearest_row [column_rows j {0.08 0.0997 0.1004 0.12}] j 0.10] \
        [measure::nearest_row [column_rows j {0.12 0.1004 0.0997 0.08}] j 0.10] \
        [measure::nearest_row [column_rows j {0.0993 0.1002 0.2}] j 0.10] \
        [measure::nearest_row [column_rows j {0.2 0.1002 0.0993}] j 0.10]
} -result {1 2 1 1}

test nearest_row-1.2 {half and twice the target are both farther than 0.11} -body {
    measure::nearest_row [column_rows j {0.05 0.2 0.11}] j 0.10
} -result 2

test nearest_row-1.3 {a negative target} -body {
    measure::nearest_row [column_rows v {0.5 -0.45 -0.6}] v -0.5
} -result 1

test nearest_row-2.1 {target not a number} -body {
    measure::nearest_row [column_rows j {0.1}] j 0,1
} -returnCodes error -match glob -result {target is not a number*}

test nearest_row-2.2 {no rows} -body {
    measure::nearest_row {} j 0.1
} -returnCodes error -result {no rows}

test first_row_below-1.1 {first fall below half of the peak after the peak} -body {
    # low-current rows before the peak are below half too and must not count
    set rows [column_rows ft {20 95 320 346.8 300 175 115.9 54}]
    measure::first_row_below $rows ft [expr {0.5 * 346.8}] 3
} -result 6

test first_row_below-1.2 {a value equal to the threshold has not fallen below it} -body {
    measure::first_row_below [column_rows ft {350 175 174.9}] ft 175 0
} -result 2

test first_row_below-1.3 {negative threshold} -body {
    measure::first_row_below [column_rows v {0 -0.2 -0.1 -0.6}] v -0.5 0
} -result 3

test first_row_below-2.1 {never falls that far} -body {
    measure::first_row_below [column_rows ft {20 346.8 300 200}] ft 173.4 1
} -returnCodes error -result {ft never falls below 173.4 after row 1 of 4}

test first_row_below-2.2 {start beyond the rows} -body {
    measure::first_row_below [column_rows ft {1 2}] ft 0.5 2
} -returnCodes error -result {no row 2 among 2 rows}

test first_row_below-2.3 {a row without the column} -body {
    measure::first_row_below [list {ft 3} {ft 2} {gm 0}] ft 1 0
} -returnCodes error -result {row 2 has no column ft}

# select

set cell_devices [list \
    [device xbias.xm2a nmos_lv {a b c 0} {bias}] \
    [device xbias.xhcl nmos_hv {a b c 0} {bias}] \
    [device xt1 nmos_lv {a b 0 0}] \
    [device xdut.xef.xqfp npn {a b c 0} {mixer ef_out}] \
    [device xbias.xpbp pmos_lv {a b c c} {bias}]]

test select-1.1 {by cell, by kind and by both} -body {
    list \
        [lmap device [measure::select $cell_devices bias] {dict get $device path}] \
        [lmap device [measure::select $cell_devices {} {nmos_lv pmos_lv}] {dict get $device path}] \
        [lmap device [measure::select $cell_devices BIAS {nmos_lv pmos_lv}] {dict get $device path}] \
        [lmap device [measure::select $cell_devices ef_out] {dict get $device path}]
} -result {{xbias.xm2a xbias.xhcl xbias.xpbp} {xbias.xm2a xt1 xbias.xpbp} {xbias.xm2a xbias.xpbp} xdut.xef.xqfp}

test select-1.2 {nothing matches} -body {
    list [measure::select $cell_devices quad] [measure::select $cell_devices ef_out nmos_lv]
} -result {{} {}}

# operating_point

test operating_point-1.1 {an .op record scanned by worst_vce} -body {
    set data [measure::operating_point [dict create names {v(c) v(b) v(e)} \
        columns {v(c) {1.4} v(b) {1.0} v(e) {0.2}}]]
    list [dict get $data names] {*}[measure::worst_vce [list [device xq npn {c b e 0}]] $data]
} -match within -result {{time v(c) v(b) v(e)} {} 1.2 1e-12 xq {} 0 0}

test operating_point-2.1 {a transient record} -body {
    measure::operating_point [waves c {1 2 3}]
} -returnCodes error -match glob -result {*has a time vector already*}

test operating_point-2.2 {a record of two points} -body {
    measure::operating_point [dict create names {v(c)} columns {v(c) {1.4 1.5}}]
} -returnCodes error -result {an operating point has one point, the record has 2}

# post scripts from end to end, on run folders as the sign-off tool leaves them

proc run_post {bench folder} {
    set saved_dir [pwd]
    set saved_signoff [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $folder
    cd $::root
    set status 0
    try {
        exec [info nameofexecutable] [file join benches post $bench.tcl] \
            > [file join $::scratch $bench.out] 2> [file join $::scratch $bench.err]
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $saved_dir
        set ::env(SIGNOFF_DIR) $saved_signoff
    }
    list $status [read_file [file join $::scratch $bench.out]] \
        [string trim [read_file [file join $::scratch $bench.err]]]
}

# Status, stderr, then each figure and its value, then the lines without '=' joined
proc figures_of {result} {
    lassign $result status output errors
    set figures {}
    set notes {}
    foreach line [split [string trim $output] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend figures $name $value
        } elseif {[string first = $line] < 0} {
            lappend notes [string trim $line]
        }
    }
    list $status $errors {*}$figures [join $notes \n]
}

# Fresh run folder holding run.log, edited by script when one is given
proc log_folder {name case {script {}}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set text [read_file [file join $::cases dev $case]]
    if {$script ne ""} {
        set text [apply [list text $script] $text]
    }
    write_file [file join $folder run.log] $text
    return $folder
}

test dev_nmos_ft-1.1 {peak-fT row and the row nearest 0.10 mA/um} -body {
    figures_of [run_post dev_nmos_ft [log_folder nmos_ft nmos_ft.log]]
} -match within -result [list \
    0 0 {} {} \
    jpft_ma_um {} 0.342445 1e-9 ft_peak_ghz {} 71.3846 1e-9 gmid_peak {} 2.21049 1e-9 \
    vgs_peak_v {} 1.21 1e-9 j_op_ma_um {} 0.1008 1e-9 ft_op_ghz {} 53.0896 1e-9 \
    gmid_op {} 5.1948 1e-9 vgs_op_v {} 0.85 1e-9 {} {}]

test dev_nmos_ft-2.1 {a garbled row prints no figure} -body {
    run_post dev_nmos_ft [log_folder nmos_ft_garbled nmos_ft.log {
        string map {{gm_id 2.21049} {gm_id}} $text
    }]
} -match glob -result {1 {} {dev_nmos_ft: garbled row at line *}}

test dev_nmos_ft-2.2 {a log without rows prints no figure} -body {
    run_post dev_nmos_ft [log_folder nmos_ft_empty nmos_ft.log {
        regsub -all -line {^row .*$} $text {} text
        return $text
    }]
} -match glob -result {1 {} {dev_nmos_ft: no rows in *run.log}}

test dev_nmos_ft-2.3 {a row without gm/ID prints no figure} -body {
    run_post dev_nmos_ft [log_folder nmos_ft_column nmos_ft.log {
        string map {{ gm_id 4.98} {}} $text
    }]
} -match glob -result {1 {} {dev_nmos_ft: row at line * has no column gm_id}}

test dev_hbt_ft-1.1 {peak fT, and the knee after it where fT is down to half} -body {
    figures_of [run_post dev_hbt_ft [log_folder hbt_ft hbt_ft.log]]
} -match within -result [list \
    0 0 {} {} \
    ic_pft_ma {} 2.68982 1e-9 ft_peak_ghz {} 346.834 1e-9 vbe_pft_v {} 0.94808 1e-9 \
    ic_knee_ma {} 6.29458 1e-9 {} {}]

test dev_hbt_ft-2.1 {a sweep that stops above half the peak prints no figure} -body {
    run_post dev_hbt_ft [log_folder hbt_ft_short hbt_ft.log {
        regsub -all -line {^row ic_ma (6\.29|7\.02|10\.).*$} $text {} text
        return $text
    }]
} -match glob -result {1 {} {dev_hbt_ft: ft_ghz never falls below 173.417 after row 4 of 8}}

test dev_follower-1.1 {gain at 3 mA and Nx = 10, and the table kept in the log} -body {
    set folder [log_folder follower follower.log]
    list {*}[figures_of [run_post dev_follower $folder]] \
        [llength [measure::read_rows [file join $folder run.log] {nx ie_ma gain cin_ff}]]
} -match within -result {0 0 {} {} a_ef {} 0.791592 1e-9 {} {} 15 0}

test dev_follower-2.1 {no row at 3 mA and Nx = 10 prints no figure} -body {
    run_post dev_follower [log_folder follower_lost follower.log {
        string map {{row nx 10 ie_ma 3 } {row nx 10 ie_ma 3.2 }} $text
    }]
} -match glob -result {1 {} {dev_follower: no row at 3 mA and Nx = 10 (nearest 3.2 mA)}}

test dev_follower-2.2 {no row at Nx = 10 at all} -body {
    run_post dev_follower [log_folder follower_no_ten follower.log {
        string map {{row nx 10 } {row nx 12 }} $text
    }]
} -result {1 {} {dev_follower: no row at Nx = 10}}

# Run folder for a block bench: the stand-in deck as run.sp beside its cells, cells edited
# by script when one is given, and the deck run when it writes its own record
proc block_folder {name deck {script {}} {simulate 1}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy -force [file join $::cases blk $deck] [file join $folder run.sp]
    set cells [read_file [file join $::cases blk cells.spice]]
    if {$script ne ""} {
        set cells [apply [list text $script] $cells]
    }
    write_file [file join $folder cells.spice] $cells
    if {$simulate} {
        run_ngspice run.sp $folder
    }
    return $folder
}

# Expected figures from the sources of tests/cases/blk/ef_out.sp and cells.spice:
#   vce_max_v  xdut.xqfp cf - ifp = 2.35 - 1.1; xbias.xqef has 1.5 V but is not in ef_out
test blk_ef_out-1.1 {largest follower or sink VCE, and no MOS figure} -body {
    figures_of [run_post blk_ef_out [block_folder ef_out ef_out.sp]]
} -match within -result [list 0 0 {} {} vce_max_v {} 1.25 1e-9 \
    [join {{vce_max_v from xdut.xqfp vce} {ef_out holds no lv MOS, so no MOS figure is given}} \n] {}]

test blk_ef_out-1.2 {an lv MOS in the followers gets its figure} -body {
    figures_of [run_post blk_ef_out [block_folder ef_out_mos ef_out.sp {
        string map {"vcf cf vss 2.35" "vcf cf vss 2.35\nxmx ifp inp esp vss sg13_lv_nmos w=1u l=0.13u"} $text
    }]]
} -match within -result [list 0 0 {} {} vce_max_v {} 1.25 1e-9 mos_v_max_v {} 1.98 1e-9 \
    [join {{vce_max_v from xdut.xqfp vce} {mos_v_max_v from xdut.xmx vgb}} \n] {}]

test blk_ef_out-2.1 {followers without an npn print no figure} -body {
    run_post blk_ef_out [block_folder ef_out_no_npn ef_out.sp {
        string map {{npn13G2 Nx=8} {sg13_hv_nmos} {npn13G2 Nx=10} {sg13_hv_nmos}} $text
    }]
} -result {1 {} {blk_ef_out: no devices of kind npn}}

test blk_ef_out-2.2 {a transient record is refused} -body {
    set folder [block_folder ef_out_tran ef_out.sp {} 0]
    file copy -force [file join [raw_folder] tran.raw] [file join $folder blk_ef_out.raw]
    run_post blk_ef_out $folder
} -match glob -result {1 {} {blk_ef_out: *has a time vector already*}}

# Expected figures from the sources of tests/cases/blk/bias.sp and cells.spice:
#   mos_v_max_v  xbias.xm2a iref - vss = 1.2; xt1 has 1.5 V VDS but is outside the cell
#   vce_max_v    xef.xqfp cf - ifp = 2.35 - 0.6, above the 1.5 V of xbias.xqef
test blk_bias-1.1 {lv MOS of the bias cell, VCE of every npn} -body {
    figures_of [run_post blk_bias [block_folder bias bias.sp]]
} -match within -result [list 0 0 {} {} mos_v_max_v {} 1.2 1e-9 vce_max_v {} 1.75 1e-9 \
    [join {{mos_v_max_v from xbias.xm2a vgb} {vce_max_v from xef.xqfp vce}} \n] {}]

test blk_bias-2.1 {a bias cell without lv MOS prints no figure} -body {
    run_post blk_bias [block_folder bias_no_mos bias.sp {
        string map {{vss sg13_lv_nmos w=} {vss sg13_hv_nmos w=} {vdd sg13_lv_pmos} {vdd sg13_hv_nmos}} $text
    }]
} -result {1 {} {blk_bias: no devices of kind nmos_lv or pmos_lv}}

test blk_bias-2.2 {a run folder without the record prints no figure} -body {
    run_post blk_bias [block_folder bias_no_raw bias.sp {} 0]
} -match glob -result {1 {} {blk_bias: raw file not found*blk_bias.raw}}

# Synthetic 4 ns record of the LO buffer bench on a 1 ps grid. Before 1 ns QBP sits 0.3 V
# high and the supply draws 2 mA more, which the 1 to 4 ns window must leave out.
proc lo_buffer_record {path {stop 4000} {skip {}}} {
    set omega [expr {2.0 * acos(-1.0) * 22e9}]
    set names {time v(qbp) v(qbn) v(lop) v(lon) v(xdut.tail) v(vb_lo) v(ep) v(en) v(cp) v(cn) v(vdd) i(vsense)}
    set names [lsearch -all -inline -not -exact $names $skip]
    set text "Title: * synthetic LO buffer record\nPlotname: Transient Analysis\nFlags: real\n"
    append text "No. Variables: [llength $names]\nNo. Points: [expr {$stop + 1}]\nVariables:\n"
    set index 0
    foreach name $names {
        append text "\t$index\t$name\t[expr {$name eq "time" ? "time" : "voltage"}]\n"
        incr index
    }
    append text "Values:\n"
    for {set point 0} {$point <= $stop} {incr point} {
        set t [expr {$point * 1e-12}]
        set early [expr {$point < 1000}]
        set first [expr {cos($omega * $t)}]
        set second [expr {cos(2 * $omega * $t)}]
        set values [dict create \
            time $t \
            v(qbp) [expr {1.62 + 0.17 * $first + 0.012 * $second + 0.3 * $early}] \
            v(qbn) [expr {1.62 - 0.17 * $first + 0.010 * $second}] \
            v(lop) [expr {1.55 + 0.2 * $first}] \
            v(lon) [expr {1.55 - 0.2 * $first}] \
            v(xdut.tail) 0.7 v(vb_lo) 0.6 v(ep) 0.75 v(en) 0.7 v(cp) 2.3 v(cn) 2.35 v(vdd) 2.5 \
            i(vsense) [expr {3.1e-3 + 0.2e-3 * $second + 2e-3 * $early}]]
        set lead " $point"
        foreach name $names {
            append text "$lead\t[format %.15e [dict get $values $name]]\n"
            set lead ""
        }
        append text \n
    }
    write_file $path $text
}

# Expected figures from the synthetic record:
#   swing 0.17 and 0.34 V, second harmonic 0.012 V a side and 0.002 V differential
#   D_LO 2.5 - 1.62, supply 3.1 mA
#   mos_v_max_v  xdut.xmt1 VDS 0.7, above the 0.6 V VGS of xmref
#   vce_max_v    xquad.xq4a cn - en = 2.35 - 0.7, above the pair's 1.402 before 1 ns
test blk_lo_buffer-1.1 {LO figures over the window, stress over the whole record} -body {
    set folder [block_folder lo_buffer lo_buffer.sp {} 0]
    lo_buffer_record [file join $folder blk_lo_buffer.raw]
    figures_of [run_post blk_lo_buffer $folder]
} -match within -result [list 0 0 {} {} \
    swing_pk_v {} 0.17 1e-6 swing_diff_pk_v {} 0.34 1e-6 \
    h2_side_dbc {} [expr {20 * log10(0.012 / 0.17)}] 1e-3 \
    h2_diff_dbc {} [expr {20 * log10(0.002 / 0.34)}] 1e-3 \
    dlo_tran_v {} 0.88 1e-6 i_vdd_ma {} 3.1 1e-6 \
    mos_v_max_v {} 0.7 1e-9 vce_max_v {} 1.65 1e-9 \
    [join {{mos_v_max_v from xdut.xmt1 vds at 0 s} {vce_max_v from xquad.xq4a vce at 0 s}} \n] {}]

test blk_lo_buffer-2.1 {a record without the supply current prints no figure} -body {
    set folder [block_folder lo_buffer_no_supply lo_buffer.sp {} 0]
    lo_buffer_record [file join $folder blk_lo_buffer.raw] 4000 i(vsense)
    run_post blk_lo_buffer $folder
} -result {1 {} {blk_lo_buffer: raw file has no vector i(vsense)}}

test blk_lo_buffer-2.2 {a record that ends before 4 ns prints no figure} -body {
    set folder [block_folder lo_buffer_short lo_buffer.sp {} 0]
    lo_buffer_record [file join $folder blk_lo_buffer.raw] 3500
    run_post blk_lo_buffer $folder
} -match glob -result {1 {} {blk_lo_buffer: window * outside the data*}}

# run_file

test run_file-1.1 {a file in the named run folder} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) /some/run
} -body {
    measure::run_file stress.raw
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result /some/run/stress.raw

test run_file-2.1 {no run folder named} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    measure::run_file stress.raw
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set}

file delete -force $scratch
cleanupTests
