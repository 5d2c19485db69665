# Writes the crossings document from the logs that crossings/run.tcl left in FOLDER

source [file join [file dirname [info script]] crossings.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh crossings/report.tcl FOLDER OUTPUT"
    exit 2
}
lassign $argv folder output

# write beside the target and rename, so a failed report leaves no partial file
if {[catch {
    set facts [crossings::read_facts [file join $folder run.txt]]
    set run [crossings::read_run $folder $crossings::plan $crossings::compression_count]
    set text [crossings::markdown $run $crossings::plan $facts]
    set channel [open $output.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.new $output
} message]} {
    file delete $output.new
    puts stderr "crossings report: $message"
    exit 1
}

# a bench that did not run is never a pass, even with the document written
set failed 0
set missed 0
foreach entry [crossings::problems [dict get $run logs] $crossings::plan] {
    if {[string match "row *" [lindex $entry 1]]} {
        incr missed
    } else {
        incr failed
    }
}
puts "crossings report: wrote $output, $missed rows not met, $failed bench runs failed"
exit [expr {$failed > 0}]
