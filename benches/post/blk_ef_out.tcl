# Device stress of the IF followers at their operating point, from the blk_ef_out bench

# The bias cell is only the VB_EF source here and is scanned in blk_bias, so only ef_out counts.
if {[catch {
    source [file join [file dirname [info script]] measure.tcl]

    set data [measure::operating_point [measure::read_raw [measure::run_file blk_ef_out.raw]]]
    set devices [measure::select [measure::flatten [measure::run_file run.sp]] ef_out]

    lassign [measure::worst_vce $devices $data] vce vce_path
    set report [list \
        [format "vce_max_v = %.6g" $vce] \
        [format "  vce_max_v from %s vce" $vce_path]]

    if {[llength [measure::select $devices ef_out {nmos_lv pmos_lv}]] == 0} {
        lappend report "  ef_out holds no lv MOS, so no MOS figure is given"
    } else {
        lassign [measure::worst_mos $devices $data] mos mos_path mos_quantity
        lappend report [format "mos_v_max_v = %.6g" $mos] \
            [format "  mos_v_max_v from %s %s" $mos_path $mos_quantity]
    }
} message]} {
    puts stderr "blk_ef_out: $message"
    exit 1
}

puts [join $report \n]
