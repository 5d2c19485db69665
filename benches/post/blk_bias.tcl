# Device stress at the operating point of the blk_bias bench

# The lv MOS figure covers the bias cell alone, because the tails, pair and bleed around it
# are stand-ins held at fixed drain voltages. Every npn in the bench counts for VCE.
if {[catch {
    source [file join [file dirname [info script]] measure.tcl]

    set data [measure::operating_point [measure::read_raw [measure::run_file blk_bias.raw]]]
    set devices [measure::flatten [measure::run_file run.sp]]

    lassign [measure::worst_mos [measure::select $devices bias] $data] mos mos_path mos_quantity
    lassign [measure::worst_vce $devices $data] vce vce_path

    set report [list \
        [format "mos_v_max_v = %.6g" $mos] \
        [format "  mos_v_max_v from %s %s" $mos_path $mos_quantity] \
        [format "vce_max_v = %.6g" $vce] \
        [format "  vce_max_v from %s vce" $vce_path]]
} message]} {
    puts stderr "blk_bias: $message"
    exit 1
}

puts [join $report \n]
