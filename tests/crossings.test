# Tests of crossings/crossings.tcl, the reader and writer behind make crossings

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases crossings]
source [file join $root crossings crossings.tcl]

set low {ss_rc_low -20 2.375}
set high {ff_r_high 85 2.625}
set two [list $low $high]

proc case {name} {
    return [file join $::cases $name]
}

proc gain_logs {gains} {
    set logs {}
    foreach {crossing gain} $gains {
        dict set logs $crossing benches [dict create figures [dict create conversion [dict create gain_db $gain]]]
    }
    return $logs
}

# scratch copies of the run folder, removed at the end
set temp_root [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temp_root crossings-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc copy_run {name} {
    set target [file join $::scratch $name]
    file copy [case run] $target
    return $target
}

# known answers

test parse-figures {every figure of every bench, as printed} -body {
    set log [crossings::parse_log [case run/ss_rc_low_-20C_2.375V/benches.log] $low]
    list [dict get $log figures blk_bias i_tail_ma] [dict get $log figures conversion gain_db] \
        [dict get $log figures {stress mismatch} vcb_min_v] [dict keys [dict get $log figures blk_bias]] \
        [dict get $log status]
} -result {8.2073 1.2 {0.031..0.072(sigma 0.008)} {i_tail_ma i_bleed_ma vce_max_v} 1}

test parse-verdicts {verdict lines kept with their words} -body {
    set log [crossings::parse_log [case run/ss_rc_low_-20C_2.375V/benches.log] $low]
    dict get $log verdicts
} -result {{conv_gain {missed on the schematic} {1.2 dB (at least 1.5) at ss_rc_low temp=-20.0 vdd=2.375}} {quad_headroom {met on the schematic} {0.0512 V (at least 0) at ss_rc_low temp=-20.0 vdd=2.375}}}

test parse-failure {a bench that failed is kept as a failure} -body {
    set log [crossings::parse_log [case run/ff_r_high_85C_2.625V/benches.log] $high]
    list [dict exists $log figures blk_bias] [string range [dict get $log failures blk_bias] 0 35]
} -result {0 {the post of bench blk_bias exited wi}}

test parse-command {benches and settings from the command line} -body {
    set command [crossings::parse_command {$ signoff sim crossings/crossings.toml blk_bias ifbw --corner ss_c_low --at temp=85 --at vdd=2.625 -j 3 --out x}]
    list [dict get $command benches] [dict get $command corner] [dict get $command at]
} -result {{blk_bias ifbw} ss_c_low {temp 85 vdd 2.625}}

test highest-gain-order {the highest gain wins in either plan order} -body {
    set logs [gain_logs [list $low 3.2 $high 7.1]]
    list [crossings::highest_gain $logs [list $low $high] 1] \
        [crossings::highest_gain $logs [list $high $low] 1] \
        [crossings::highest_gain $logs [list $low $high] 2]
} -result [list [list $high] [list $high] [list $high $low]]

test highest-gain-sign {a negative gain ranks below a positive one} -body {
    set logs [gain_logs [list $low -2.5 $high 0.5]]
    list [crossings::highest_gain $logs [list $low $high] 1] [crossings::highest_gain $logs [list $high $low] 1]
} -result [list [list $high] [list $high]]

test highest-gain-missing {a crossing without a gain takes no part} -body {
    set logs [gain_logs [list $high 7.1]]
    dict set logs $low benches [dict create figures {}]
    crossings::highest_gain $logs [list $low $high] 2
} -result [list $high]

test read-run {both crossings, compression where the gain is highest} -body {
    set run [crossings::read_run [case run] $two 1]
    list [dict get $run picks] [dict exists $run logs $high compression] [dict exists $run logs $low compression] \
        [dict get $run logs $high compression figures compression ip1db_dbm]
} -result [list [list $high] 1 0 -8.4]

test read-facts {commit, changes and times} -body {
    set facts [crossings::read_facts [case run/run.txt]]
    list [dict get $facts commit] [expr {[dict get $facts finished] - [dict get $facts started]}]
} -result {0123abc 1200}

test markdown-figures {figures land in their bench's table, in plan order} -body {
    set text [crossings::markdown [crossings::read_run [case run] $two 1] $two [crossings::read_facts [case run/run.txt]]]
    list [string match "*| corner | T (C) | VDD (V) | i_tail_ma | i_bleed_ma | vce_max_v |*" $text] \
        [string match "*| ss_rc_low | -20 | 2.375 | 8.2073 | 0.58613 | 1.2399 |*" $text] \
        [string match "*| ff_r_high | 85 | 2.625 | failed | failed | failed |*" $text] \
        [string match "*| ss_rc_low | -20 | 2.375 | 0.031..0.072(sigma 0.008) | 1.05..1.08(sigma 0.0078) |*" $text] \
        [regexp {ss_rc_low \| -20 \| 2\.375 \| 1\.2 \|.*ff_r_high \| 85 \| 2\.625 \| 7\.1 \|} $text] \
        [string match "*| ff_r_high | 85 | 2.625 | -8.4 | 7.05 |*" $text]
} -result {1 1 1 1 1 1}

test markdown-verbatim {figures keep their printed form, and one not printed shows as none} -body {
    set text [crossings::markdown [crossings::read_run [case run] $two 1] $two [crossings::read_facts [case run/run.txt]]]
    list [string match "*| ss_rc_low | -20 | 2.375 | 9.9309 | 2.6317 | 2.3721e+10 |*" $text] \
        [string match "*| ff_r_high | 85 | 2.625 | 9.9309 | 2.6317 | none |*" $text]
} -result {1 1}

test markdown-misses {every miss and failure is listed, and met rows are not} -body {
    set text [crossings::markdown [crossings::read_run [case run] $two 1] $two [crossings::read_facts [case run/run.txt]]]
    regexp {## Misses and failures\n(.*?)\n## Figures} $text -> section
    list [string match "*| ss_rc_low | -20 | 2.375 | row conv_gain | missed on the schematic: 1.2 dB (at least 1.5)*" $section] \
        [string match "*| ff_r_high | 85 | 2.625 | row power | missed on the schematic: 53.5 mW*typical only) |*" $section] \
        [string match "*| ff_r_high | 85 | 2.625 | blk_bias | the post of bench blk_bias exited with 1*" $section] \
        [string match "*quad_headroom*" $section] [string match "*ip1db*" $section]
} -result {1 1 1 0 0}

test markdown-head {generated note, commit, time and compression places} -body {
    set text [crossings::markdown [crossings::read_run [case run] $two 1] $two [crossings::read_facts [case run/run.txt]]]
    list [string match "*generated by `make crossings`*" $text] \
        [string match "*commit 0123abc with a clean work tree and took 20 min*" $text] \
        [string match "*- ff_r_high, 85 C, 2.625 V (conversion gain 7.1 dB)*" $text] \
        [string match "*ran as its extracted layout:\n\n*- Not a sign-off. Schematic of lpeak\n*" $text] \
        [string match "*| row | verdict*" $text] \
        [string match "*| ss_rc_low | -20 | 2.375 | missed on the schematic | 1.2 dB (at least 1.5)*" $text]
} -result {1 1 1 1 0 1}

test markdown-unknown-bench {figures of a bench with no table fail} -body {
    set run [crossings::read_run [case run] $two 1]
    dict set run logs $low coil figures noise {nf_dsb_db 11.0}
    crossings::markdown $run $two [crossings::read_facts [case run/run.txt]]
} -returnCodes error -match glob -result {*no table for the figures of noise}

test corners-match-configuration {corner descriptions agree with the configuration files} -body {
    # flat [[corner]] tables only; the key order is MOS, HBT, res, cap as in crossings::corners
    set found {}
    foreach path [list [file join $root crossings crossings.toml] [file join $root signoff mixer.limits.toml]] {
        set corner ""
        foreach line [split [measure::read_text $path] \n] {
            if {[string match {\[*} $line]} {
                set corner ""
            }
            if {[regexp {^(\w+) = "?([^"]*)"?$} $line -> key value]} {
                if {$key eq "name"} {
                    set corner $value
                    dict set found $corner {process tt hbt tt res tt cap tt}
                } elseif {$corner ne "" && $key in {process hbt res cap}} {
                    dict set found $corner $key $value
                }
            }
        }
    }
    set wrong {}
    dict for {corner description} $crossings::corners {
        if {![dict exists $found $corner]} {
            lappend wrong "$corner missing"
        } elseif {[dict values [dict get $found $corner]] ne $description} {
            lappend wrong "$corner is [dict get $found $corner]"
        }
    }
    set wrong
} -result {}

# inputs that must fail

test garbled-figure {a figure that is not a number fails} -body {
    crossings::parse_log [case garbled.log] $low
} -returnCodes error -match glob -result {*garbled figure 'gain_db=1.2x'}

test unread-line {a line of no known form fails} -body {
    crossings::parse_log [case unread_line.log] $low
} -returnCodes error -match glob -result {*unread line: warning: something new}

test truncated {a log without its exit status fails} -body {
    crossings::parse_log [case truncated.log] $low
} -returnCodes error -match glob -result {*no exit status*}

test other-condition {figures of another temperature fail} -body {
    crossings::parse_log [case other_condition.log] $low
} -returnCodes error -match glob -result {*temp=85.0, not at ss_rc_low, -20 C, 2.375 V}

test other-corner {figures of another corner fail} -body {
    crossings::parse_log [case other_corner.log] $low
} -returnCodes error -match glob -result {*corner ss_r_low, not ss_rc_low}

test log-of-other-crossing {a whole log of another crossing fails} -body {
    crossings::parse_log [case run/ff_r_high_85C_2.625V/benches.log] $low
} -returnCodes error -match glob -result {*run at corner ff_r_high, not ss_rc_low}

test silent-bench {a bench that printed nothing under exit status 0 fails} -body {
    crossings::parse_log [case silent_bench.log] $low
} -returnCodes error -match glob -result {*blk_bias printed nothing, yet signoff sim exited with 0}

test silent-bench-failed {a bench that printed nothing under a failed call is a failure} -body {
    set log [crossings::parse_log [case silent_bench_failed.log] $low]
    dict get $log failures
} -result {blk_bias {no output (signoff sim exited with 1)}}

test signoff-error {a SIGNOFF ERROR leaves every bench failed} -body {
    set log [crossings::parse_log [case signoff_error.log] $low]
    list [dict keys [dict get $log failures]] [llength [dict get $log errors]]
} -result {{blk_bias conversion stress} 1}

test missing-log {a missing log fails} -body {
    crossings::parse_log [case run/nowhere.log] $low
} -returnCodes error -match glob -result {*nowhere.log is missing}

test missing-crossing {a crossing of the plan without its folder fails} -body {
    crossings::read_run [case run] [list $low $high {ff_c_high -20 2.375}] 1
} -returnCodes error -match glob -result {crossing ff_c_high, -20 C, 2.375 V was not run*}

test missing-coil-log {a crossing without its coil log fails} -body {
    set folder [copy_run no-coil]
    file delete [file join $folder ss_rc_low_-20C_2.375V coil.log]
    crossings::read_run $folder $two 1
} -returnCodes error -match glob -result {*coil.log is missing}

test missing-compression {compression missing where the gain is highest fails} -body {
    set folder [copy_run no-compression]
    file delete [file join $folder ff_r_high_85C_2.625V compression.log]
    crossings::read_run $folder $two 1
} -returnCodes error -match glob -result {*compression.log is missing}

test stray-compression {compression where the gain is not highest fails} -body {
    set folder [copy_run stray-compression]
    file copy [file join $folder ff_r_high_85C_2.625V compression.log] [file join $folder ss_rc_low_-20C_2.375V]
    crossings::read_run $folder $two 1
} -returnCodes error -match glob -result {*not among the highest gains}

test garbled-facts {a run record with a garbled count fails} -body {
    crossings::read_facts [case garbled_run.txt]
} -returnCodes error -match glob -result {*uncommitted is not a whole number}

test report-no-run {the report on a missing run folder fails and writes nothing} -body {
    set output [file join $scratch crossings.md]
    set status [catch {exec tclsh [file join $root crossings report.tcl] [file join $scratch nowhere] $output} message]
    list $status [file exists $output] [file exists $output.new] [string match "*run.txt is missing*" $message]
} -result {1 0 0 1}

file delete -force $scratch
cleanupTests
