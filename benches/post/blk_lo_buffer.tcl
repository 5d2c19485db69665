# LO swing, second harmonic, D_LO, supply current and device stress of the LO buffer bench

# The window is 66 whole LO periods, from 1 ns (settled) to the end of the 4 ns record.
if {[catch {
    source [file join [file dirname [info script]] measure.tcl]

    set data [measure::read_raw [measure::run_file blk_lo_buffer.raw]]
    set devices [measure::flatten [measure::run_file run.sp]]
    set columns [dict get $data columns]
    foreach name {time v(qbp) v(qbn) v(vdd) i(vsense)} {
        if {![dict exists $columns $name]} {
            error "raw file has no vector $name"
        }
    }
    set time [dict get $columns time]
    set f_lo 22e9
    set t0 1e-9
    set t1 4e-9

    # LO tone and second harmonic, one side and differential
    set side [dict get $columns v(qbp)]
    set differential [measure::difference $columns v(qbp) v(qbn)]
    set swing [lindex [measure::fourier $time $side $f_lo 1 $t0 $t1] 0]
    set swing_diff [lindex [measure::fourier $time $differential $f_lo 1 $t0 $t1] 0]
    set h2_side [lindex [measure::fourier $time $side $f_lo 2 $t0 $t1] 0]
    set h2_diff [lindex [measure::fourier $time $differential $f_lo 2 $t0 $t1] 0]
    if {$swing <= 0 || $swing_diff <= 0 || $h2_side <= 0 || $h2_diff <= 0} {
        error "no LO tone or second harmonic in the window"
    }

    # D_LO from the mean of the two bases
    set mean_p [lindex [measure::fourier $time $side $f_lo 0 $t0 $t1] 0]
    set mean_n [lindex [measure::fourier $time [dict get $columns v(qbn)] $f_lo 0 $t0 $t1] 0]
    set vdd [lindex [dict get $columns v(vdd)] 0]
    set supply [lindex [measure::fourier $time [dict get $columns i(vsense)] $f_lo 0 $t0 $t1] 0]

    lassign [measure::worst_mos $devices $data] mos mos_path mos_quantity mos_time
    lassign [measure::worst_vce $devices $data] vce vce_path vce_time

    set report [list \
        [format "swing_pk_v = %.6g" $swing] \
        [format "swing_diff_pk_v = %.6g" $swing_diff] \
        [format "h2_side_dbc = %.6g" [expr {20 * log10($h2_side / $swing)}]] \
        [format "h2_diff_dbc = %.6g" [expr {20 * log10($h2_diff / $swing_diff)}]] \
        [format "dlo_tran_v = %.6g" [expr {$vdd - ($mean_p + $mean_n) / 2}]] \
        [format "i_vdd_ma = %.6g" [expr {$supply * 1e3}]] \
        [format "mos_v_max_v = %.6g" $mos] \
        [format "  mos_v_max_v from %s %s at %.6g s" $mos_path $mos_quantity $mos_time] \
        [format "vce_max_v = %.6g" $vce] \
        [format "  vce_max_v from %s vce at %.6g s" $vce_path $vce_time]]
} message]} {
    puts stderr "blk_lo_buffer: $message"
    exit 1
}

puts [join $report \n]
