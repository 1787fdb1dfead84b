package require tcltest
namespace import tcltest::test
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc poly_run {parts} {
    run poly_noise.tcl {poly_deck.sp poly_parts.txt} [list poly_deck.sp poly_deck.sp poly_cells.spice poly_cells.spice $parts poly_parts.txt]
}

test poly-every {every poly resistor of the deck and its cells, at every level and after a continuation} -body {
    figures [poly_run poly_parts.txt]
} -result {poly_resistors 3}

test poly-missing {a poly resistor absent from the noise summary fails} -body {
    set result [poly_run poly_parts_missing.txt]
    list [dict get $result status] [dict get $result message]
} -result {1 {poly_noise: poly resistor xdut.xload is missing from the noise summary}}

test poly-silent {a poly resistor of zero noise fails} -body {
    set result [poly_run poly_parts_silent.txt]
    list [dict get $result status] [dict get $result message]
} -result {1 {poly_noise: poly resistor xdut.xinner.xdivider makes no noise}}

test poly-no-cells {a deck whose included cells are missing fails} -body {
    set result [run poly_noise.tcl {poly_deck.sp poly_parts.txt} {poly_deck.sp poly_deck.sp poly_parts.txt poly_parts.txt}]
    list [dict get $result status] [string match {poly_noise: cannot read *poly_cells.spice} [dict get $result message]]
} -result {1 1}

test poly-no-resistor {a deck without poly resistors fails} -body {
    set result [run poly_noise.tcl {poly_cells.spice poly_parts.txt} {poly_cells.spice poly_cells.spice poly_parts.txt poly_parts.txt}]
    list [dict get $result status] [dict get $result message]
} -result {1 {poly_noise: poly_cells.spice holds no poly resistor}}

test poly-missing-summary {a missing noise summary fails} -body {
    set result [run poly_noise.tcl {poly_deck.sp poly_parts.txt} {poly_deck.sp poly_deck.sp poly_cells.spice poly_cells.spice}]
    list [dict get $result status] [string match {poly_noise: cannot read *poly_parts.txt} [dict get $result message]]
} -result {1 1}

tcltest::cleanupTests
