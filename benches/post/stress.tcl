# Device voltage stress of the whole mixer, from the stress bench's transient

# Nothing is printed until all four figures are known, to avoid a partial set after a failure.
# The quad and the pair are found by their terminal nets, because the extracted core is flat
# and its devices are renumbered. A bare npn scan would take in the LO buffer, whose own
# collectors drop below their bases at the LO peaks. A top with more than one quad names its
# collector and base nets as two comma-separated arguments (cpi,cni,cpq,cnq qbip,qbin,qbqp,qbqn).
# A third argument names the cells of an IF chain (ef_ppf,if_amp,ef_out), whose HBTs must keep
# their bases no higher than their collectors; their largest V_BC is then printed as well.
lassign [expr {[llength $argv] ? $argv : {cp,cn qbp,qbn}}] collectors bases chain

if {[catch {
    if {[llength $argv] ni {0 2 3}} {
        error "give the quad's collector and base nets and perhaps the IF chain's cells, or nothing: '$argv'"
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
    set figures [list \
        vcb_min_v $vcb $vcb_path vcb $vcb_time \
        mos_v_max_v $mos $mos_path $mos_quantity $mos_time \
        vce_max_v $vce $vce_path vce $vce_time \
        vds_pair_min_v $vds $vds_path vds $vds_time]

    # every listed cell must hold HBTs, so a misspelt name cannot pass
    set chain_devices {}
    foreach cell [split $chain ,] {
        set found [measure::select $devices $cell npn]
        if {[llength $found] == 0} {
            error "no npn in cell '$cell' of the IF chain"
        }
        lappend chain_devices {*}$found
    }
    if {[llength $chain_devices]} {
        lassign [measure::largest_vbc $chain_devices $data] vbc vbc_path vbc_time
        lappend figures vbc_chain_max_v $vbc $vbc_path vbc $vbc_time
    }

    set report {}
    foreach {figure value path quantity time} $figures {
        lappend report [format "%s = %.6g" $figure $value]
        lappend report [format "  %s from %s %s at %.6g s" $figure $path $quantity $time]
    }
    lappend report [format "  %d quad switches and %d pair devices found by their nets" \
        [llength $quad] [llength $pair]]
    if {[llength $chain_devices]} {
        lappend report [format "  %d HBTs in the IF chain (%s)" [llength $chain_devices] $chain]
    }
} message]} {
    puts stderr "stress: $message"
    exit 1
}

puts [join $report \n]
