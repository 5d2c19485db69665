# Gain and image rejection of the image-reject mixer from the image_rejection bench's two records

# Each gain is the IF amplitude over that tone's amplitude at the RF pins, as for the conversion
# gain. The wanted tone of one edge and the image of the other share a record, so each rejection
# takes its wanted gain from one record and its image gain from the other. A rejection below 0 dB
# means that the image passes and the wanted tone is cancelled (a path reversed).
set records {
    image_low {24.0e9 2.0e9 19.75e9 2.25e9}
    image_high {24.25e9 2.25e9 20.0e9 2.0e9}
}

# The last 4 ns of each record hold whole periods of every tone on the 250 MHz grid.
set window 4e-9

if {[catch {
    source [file join [file dirname [info script]] measure.tcl]

    set vdd $::env(SIGNOFF_VDD)
    set supplies {}
    dict for {name tones} $records {
        set data [measure::read_raw [measure::run_file $name.raw]]
        set columns [dict get $data columns]
        set time [dict get $columns time]
        set t1 [lindex $time end]
        set t0 [expr {$t1 - $window}]
        set rf [measure::difference $columns v(rfp) v(rfn)]
        set if [measure::difference $columns v(ifp) v(ifn)]
        # both tones are driven at one available power, so neither may be missing at the pins
        set pins {}
        foreach {rf_frequency if_frequency} $tones {
            lappend pins [lindex [measure::fourier $time $rf $rf_frequency 1 $t0 $t1] 0]
        }
        foreach {rf_frequency if_frequency} $tones pin $pins {
            if {$pin < 1e-3 * [tcl::mathfunc::max {*}$pins]} {
                error "no [expr {$rf_frequency / 1e9}] GHz tone at the RF pins in $name"
            }
            set out [lindex [measure::fourier $time $if $if_frequency 1 $t0 $t1] 0]
            if {$out <= 0} {
                error "no [expr {$if_frequency / 1e9}] GHz tone at the IF output in $name"
            }
            set key [format %.0f [expr {$rf_frequency / 1e6}]]
            set gain($key) [expr {20 * log10($out / $pin)}]
            set level($key) $out
        }
        lappend supplies [lindex [measure::fourier $time [dict get $columns i(vvdd)] 2e9 0 $t0 $t1] 0]
    }

    # wanted edge and its image: same IF, opposite sideband
    set report {}
    set gains {}
    set rejections {}
    foreach {wanted image} {24000 20000 24250 19750} {
        set rejection [expr {$gain($wanted) - $gain($image)}]
        lappend gains $gain($wanted)
        lappend rejections $rejection
        lappend report \
            [format "gain_%s_db = %.6g" $wanted $gain($wanted)] \
            [format "irr_%s_db = %.6g" $wanted $rejection] \
            [format "  image %s MHz: gain %.6g dB; at equal available power the IF tones differ by %.6g dB" \
                $image $gain($image) [expr {20 * log10($level($wanted) / $level($image))}]]
    }
    set supply [expr {-([lindex $supplies 0] + [lindex $supplies 1]) / 2}]
    lappend report \
        [format "gain_min_db = %.6g" [tcl::mathfunc::min {*}$gains]] \
        [format "irr_min_db = %.6g" [tcl::mathfunc::min {*}$rejections]] \
        [format "power_mw = %.6g" [expr {$supply * $vdd * 1e3}]] \
        [format "supply_ma = %.6g" [expr {$supply * 1e3}]]
} message]} {
    puts stderr "image_rejection: $message"
    exit 1
}

puts [join $report \n]
