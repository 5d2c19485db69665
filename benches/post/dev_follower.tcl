# Follower gain at 3 mA and Nx = 10, from the rows of dev_follower

if {[catch {
    source [file join [file dirname [info script]] measure.tcl]

    set rows [measure::read_rows [measure::run_file run.log] {nx ie_ma gain cin_ff}]

    set planned {}
    foreach row $rows {
        if {[dict get $row nx] == 10} {
            lappend planned $row
        }
    }
    if {[llength $planned] == 0} {
        error "no row at Nx = 10"
    }
    set row [lindex $planned [measure::nearest_row $planned ie_ma 3.0]]
    if {abs([dict get $row ie_ma] - 3.0) > 0.01} {
        error "no row at 3 mA and Nx = 10 (nearest [dict get $row ie_ma] mA)"
    }

    set report [format "a_ef = %.6g" [dict get $row gain]]
} message]} {
    puts stderr "dev_follower: $message"
    exit 1
}

puts $report
