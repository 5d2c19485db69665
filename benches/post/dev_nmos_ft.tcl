# Peak-fT and working-density figures of the lv NMOS, from the rows of dev_nmos_ft

if {[catch {
    source [file join [file dirname [info script]] measure.tcl]

    set rows [measure::read_rows [measure::run_file run.log] {vgs j_ma_um ft_ghz gm_id}]

    # the RF pair runs at 0.10 mA/um
    set peak [lindex $rows [measure::largest_row $rows ft_ghz]]
    set working [lindex $rows [measure::nearest_row $rows j_ma_um 0.10]]

    set report {}
    foreach {figure row column} [list \
            jpft_ma_um $peak j_ma_um \
            ft_peak_ghz $peak ft_ghz \
            gmid_peak $peak gm_id \
            vgs_peak_v $peak vgs \
            j_op_ma_um $working j_ma_um \
            ft_op_ghz $working ft_ghz \
            gmid_op $working gm_id \
            vgs_op_v $working vgs] {
        lappend report [format "%s = %.6g" $figure [dict get $row $column]]
    }
} message]} {
    puts stderr "dev_nmos_ft: $message"
    exit 1
}

puts [join $report \n]
