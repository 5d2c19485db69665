# Runs every bench of make crossings into FOLDER, one log for each signoff sim call

source [file join [file dirname [info script]] crossings.tcl]

proc now {} {
    return [clock seconds]
}

# Runs one signoff sim call and keeps its command, output and exit status in log.
# A call that exits non-zero (a missed row, a failed bench) is recorded, not fatal.
proc simulate {log arguments} {
    set command [list signoff sim $::crossings::config {*}$arguments]
    set channel [open $log w]
    puts $channel "\$ $command"
    close $channel
    puts "crossings: $command"
    set status 0
    if {[catch {exec {*}$command >>& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "signoff sim could not run: $message"
        }
        set status [lindex $code 2]
    }
    set channel [open $log a]
    puts $channel "exit status $status"
    close $channel
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh crossings/run.tcl FOLDER"
    exit 2
}
set folder [lindex $argv 0]
set jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 3}]
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "crossings: JOBS must be a whole number of at least 1, not '$jobs'"
    exit 2
}
file delete -force $folder
file mkdir $folder

set commit [exec git rev-parse HEAD]
set changes [string trim [exec git status --porcelain --untracked-files=no]]
set uncommitted [expr {$changes eq "" ? 0 : [llength [split $changes \n]]}]
set started [now]

# blocks and rows at every crossing
foreach crossing $crossings::plan {
    lassign $crossing corner temp vdd
    set place [file join $folder [crossings::folder $crossing]]
    file mkdir $place
    simulate [file join $place benches.log] [list \
        {*}$crossings::block_benches {*}$crossings::row_benches \
        --corner $corner --at temp=$temp --at vdd=$vdd -j $jobs --out [file join $place benches]]
    simulate [file join $place coil.log] [list \
        blk_lpeak --corner $corner --at temp=$temp -j $jobs --out [file join $place coil]]
}

# compression where the gain is highest
set logs {}
foreach crossing $crossings::plan {
    set path [file join $folder [crossings::folder $crossing] benches.log]
    dict set logs $crossing benches [crossings::parse_log $path $crossing]
}
foreach crossing [crossings::highest_gain $logs $crossings::plan $crossings::compression_count] {
    lassign $crossing corner temp vdd
    set place [file join $folder [crossings::folder $crossing]]
    simulate [file join $place compression.log] [list \
        compression --corner $corner --at temp=$temp --at vdd=$vdd -j $jobs --out [file join $place compression]]
}

set channel [open [file join $folder run.txt] w]
puts $channel "commit $commit\nuncommitted $uncommitted\nstarted $started\nfinished [now]"
close $channel
