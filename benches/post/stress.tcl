# Device voltage stress of the whole mixer, from the stress bench's transient

# Nothing is printed until all four figures are known, to avoid a partial set after a failure.
# The quad and the pair are found by their terminal nets, because the extracted core is flat
# and its devices are renumbered. A bare npn scan would take in the LO buffer, whose own
# collectors drop below their bases at the LO peaks. A top with more than one quad names its
# collector and base nets as two comma-separated arguments (cpi,cni,cpq,cnq qbip,qbin,qbqp,qbqn).
lassign [expr {[llength $argv] ? $argv : {cp,cn qbp,qbn}}] collectors bases

if {[catch {
    if {[llength $argv] ni {0 2}} {
        error "give the quad's collector and base nets, or nothing: '$argv'"
    }
    source [file join [file dirname [info script]] measure.tcl]

    set data [measure::read_raw [measure::run_file stress.raw]]
    set devices [measure::flatten [measure::run_file run.sp]]

    set quad [measure::on_nets $devices npn [list c [split $collectors ,] b [split $bases ,]]]
    set pair [measure::on_nets $devices nmos_lv {d {dp dn} g {rfp rfn}}]

    lassign [measure::least_vcb $quad $data] vcb vcb_path vcb_time
    lassign [measure::worst_mos $devices $data] mos mos_path mos_quantity mos_time
    lassign [measure::worst_vce $devices $data] vce vce_path vce_time
    lassign [measure::least_vds $pair $data] vds vds_path vds_time

    set report {}
    foreach {figure value path quantity time} [list \
            vcb_min_v $vcb $vcb_path vcb $vcb_time \
            mos_v_max_v $mos $mos_path $mos_quantity $mos_time \
            vce_max_v $vce $vce_path vce $vce_time \
            vds_pair_min_v $vds $vds_path vds $vds_time] {
        lappend report [format "%s = %.6g" $figure $value]
        lappend report [format "  %s from %s %s at %.6g s" $figure $path $quantity $time]
    }
    lappend report [format "  %d quad switches and %d pair devices found by their nets" \
        [llength $quad] [llength $pair]]
} message]} {
    puts stderr "stress: $message"
    exit 1
}

puts [join $report \n]
