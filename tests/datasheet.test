# Tests of doc/datasheet_rows.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases datasheet]
source [file join $root doc datasheet_rows.tcl]

# includes are named from the project root
cd $root

test worst-1.1 {against a lower limit the least, in both orders} -body {
    list [rows::worst {{tt {temp=-20} 9.8} {tt {temp=85} 7.5}} tt 1 0] \
        [rows::worst {{tt {temp=85} 7.5} {tt {temp=-20} 9.8}} tt 1 0]
} -result {{{7.5 temp=85}} {{7.5 temp=85}}}

test worst-1.2 {against an upper limit the greatest, in both orders} -body {
    list [rows::worst {{tt a 1.12} {tt b 1.05}} tt 0 1] [rows::worst {{tt b 1.05} {tt a 1.12}} tt 0 1]
} -result {{{1.12 a}} {{1.12 a}}}

test worst-1.3 {against both limits both ends, a negative one first} -body {
    rows::worst {{tt s 31.9} {tt s -28.3}} tt 1 1
} -result {{-28.3 s} {31.9 s}}

test worst-1.4 {another corner's values are left out} -body {
    list [rows::worst {{ss_hot {} 3.04} {tt {} 6.83}} tt 1 0] [rows::worst {{tt {} 6.83}} ss_hot 1 0]
} -result {{{6.83 {}}} {}}

test values-1.1 {corner and condition split from where, quoted fields kept whole} -body {
    dict get [rows::values [file join $cases values.csv]] dc_offset
} -result {{tt {3sigma of 30 samples} -28.3} {tt {3sigma of 30 samples} 31.9}}

test values-1.2 {a condition after the corner} -body {
    dict get [rows::values [file join $cases values.csv]] if_bw
} -result {{ss_cold temp=85 7.45782}}

test values-2.1 {a value that is not a number} -body {
    rows::values [file join $cases garbled.csv]
} -returnCodes error -match glob -result {*row conv_gain has a value that is not a number: '6.8.3'}

test values-2.2 {a file without signoff's header} -body {
    rows::values [file join $cases headless.csv]
} -returnCodes error -match glob -result {*does not start with signoff's header}

test values-2.3 {a missing file} -body {
    rows::values [file join $cases no_such.csv]
} -returnCodes error -match glob -result {*no_such.csv is missing}

test specs-1.1 {rows of the configuration after those of the file it includes} -body {
    set specs [rows::specs [file join $cases outer.toml]]
    lmap spec $specs {list [dict get $spec name] [dict get $spec figure] [dict exists $spec max]}
} -result {{gain conversion.gain_db 0} {offset offset.dc_mv 1}}

test specs-2.1 {a row without a figure} -body {
    rows::specs [file join $cases nofigure.toml]
} -returnCodes error -match glob -result {a \[\[spec\]\] table in * has no name or figure}

test source-1.1 {the source named for each kind of figure} -body {
    lmap figure {conversion.gain_db iq_conversion.gain_q_db lo_quadrature.swing_ratio model.iip3_dbm
            model.gain_err_db core.area_um2 wiring.cp_ff noise.nf_dsb_db image_rejection.irr_min_db
            ir_stress.vbc_chain_max_v model_modes.irr_err_db} {
        rows::source [dict create figure $figure]
    }
} -result {{transistors (extracted core)} {transistors (extracted cores)} {transistors (LO path alone into extracted cores)} {model (fitted from block runs on the extracted core)} {model against transistors (extracted core)} {extracted layout} {extracted layout} {estimate: transistors (extracted core), steered .noise referred to the measured conversion gain} {transistors (extracted cores)} {transistors (extracted cores)} {model against transistors (extracted cores)}}

cleanupTests
