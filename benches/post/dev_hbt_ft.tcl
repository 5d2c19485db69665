# Peak fT and Kirk knee of the npn13G2, from the rows of dev_hbt_ft

if {[catch {
    source [file join [file dirname [info script]] measure.tcl]

    set rows [measure::read_rows [measure::run_file run.log] {ic_ma vbe ft_ghz}]

    set peak_index [measure::largest_row $rows ft_ghz]
    set peak [lindex $rows $peak_index]

    # the knee is the first current above the peak where fT is down to half
    set half [expr {0.5 * [dict get $peak ft_ghz]}]
    set knee [lindex $rows [measure::first_row_below $rows ft_ghz $half $peak_index]]

    set report [list \
        [format "ic_pft_ma = %.6g" [dict get $peak ic_ma]] \
        [format "ft_peak_ghz = %.6g" [dict get $peak ft_ghz]] \
        [format "vbe_pft_v = %.6g" [dict get $peak vbe]] \
        [format "ic_knee_ma = %.6g" [dict get $knee ic_ma]]]
} message]} {
    puts stderr "dev_hbt_ft: $message"
    exit 1
}

puts [join $report \n]
