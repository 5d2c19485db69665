# IIP3 from the twotone bench's two records, tones 50 MHz apart

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] .. model fit.tcl]

namespace eval twotone {
    # IF tones, then the products 2 f_a - f_b and 2 f_b - f_a
    variable bins {2.000e9 2.050e9 1.950e9 2.100e9}
    # the last 20 ns of each record, one period of the 50 MHz grid
    variable window 20e-9
}

# Available power in dBm of a 100 ohm differential source of peak EMF emf
proc twotone::source_dbm {emf} {
    if {![string is double -strict $emf] || $emf <= 0} {
        error "source EMF must be a positive number: '$emf'"
    }
    return [expr {10 * log10($emf * $emf / 800.0 * 1e3)}]
}

# One record: {level_dbm fundamental im3 iip3_dbm}, the worst sidebands as fit::two_tone picks them
proc twotone::record {path} {
    variable bins
    variable window
    set data [measure::read_raw $path]
    set columns [dict get $data columns]
    foreach name {time v(ifm) v(emf)} {
        if {![dict exists $columns $name]} {
            error "no $name in $path"
        }
    }
    set time [dict get $columns time]
    set emf [dict get $columns v(emf)]
    set lowest [tcl::mathfunc::min {*}$emf]
    set highest [tcl::mathfunc::max {*}$emf]
    if {$highest - $lowest > 1e-9 * abs($highest)} {
        error "the source EMF is not constant in $path"
    }
    set level [twotone::source_dbm $highest]
    set t1 [lindex $time end]
    set t0 [expr {$t1 - $window}]
    set amplitudes {}
    foreach f $bins {
        lappend amplitudes [lindex [measure::fourier $time [dict get $columns v(ifm)] $f 1 $t0 $t1] 0]
    }
    return [list $level {*}[fit::two_tone $level {*}$amplitudes]]
}

# Both records: the IIP3 of each level, the IM3 slope between them, and the lower IIP3. A slope
# outside 2.7 to 3.3 means that the levels are not small-signal, and fails.
proc twotone::figures {low_path high_path} {
    lassign [twotone::record $low_path] low_level low_fund low_im3 low_iip3
    lassign [twotone::record $high_path] high_level high_fund high_im3 high_iip3
    if {abs($high_level - $low_level - 10) > 0.01} {
        error "the levels are [format %.2f $low_level] and [format %.2f $high_level] dBm, not 10 dB apart"
    }
    set slope [fit::im3_slope $low_fund $low_im3 $high_fund $high_im3]
    if {$slope < 2.7 || $slope > 3.3} {
        error "IM3 rises [format %.2f $slope] dB a dB of fundamental, not 3: the levels are not small-signal"
    }
    return [dict create low_dbm $low_level high_dbm $high_level \
        iip3_low_dbm $low_iip3 iip3_high_dbm $high_iip3 im3_slope $slope \
        iip3_dbm [expr {min($low_iip3, $high_iip3)}] \
        im3_low_dbc [expr {20 * log10($low_im3 / $low_fund)}] \
        im3_high_dbc [expr {20 * log10($high_im3 / $high_fund)}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        set figures [twotone::figures [measure::run_file twotone_low.raw] [measure::run_file twotone_high.raw]]
        set report {}
        dict for {name value} $figures {
            lappend report [format "%s = %.6g" $name $value]
        }
    } message]} {
        puts stderr "twotone: $message"
        exit 1
    }
    puts [join $report \n]
}
