package require tcltest
namespace import tcltest::test
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

test spectrum-known {white plus 1/f noise of known densities and integrals} -body {
    set total [expr {1e-14 * (1e8 - 1) + 4e-8 * log(1e8)}]
    set low [expr {1e-14 * (1e3 - 1) + 4e-8 * log(1e3)}]
    check [figures [run noise_spectrum.tcl {} {enc_noise.dat enc_noise.dat enc_parts.txt enc_parts.txt}]] [list \
        density_1hz_nv [expr {1e9 * [cases::noise_density 1]}] 1 \
        density_100hz_nv [expr {1e9 * [cases::noise_density 100]}] 0.1 \
        density_10khz_nv [expr {1e9 * [cases::noise_density 1e4]}] 1e-2 \
        density_1mhz_nv [expr {1e9 * [cases::noise_density 1e6]}] 1e-3 low_share_pct [expr {100 * $low / $total}] 2e-3 \
        noise_uv [expr {1e6 * sqrt($total)}] 0.15 ngspice_noise_uv 4000 1e-9 \
        noise_ratio [expr {sqrt($total) / 4e-3}] 4e-5]
} -result {ok ok ok ok ok ok ok ok}

test spectrum-no-column {a record without the noise column fails} -body {
    set result [run noise_spectrum.tcl {} {pulse_crrc2.dat enc_noise.dat enc_parts.txt enc_parts.txt}]
    list [dict get $result status] [string match {noise_spectrum: *has no column frequency} [dict get $result message]]
} -result {1 1}

test spectrum-missing-summary {a missing noise summary fails} -body {
    set result [run noise_spectrum.tcl {} {enc_noise.dat enc_noise.dat}]
    list [dict get $result status] [string match {noise_spectrum: cannot read *enc_parts.txt} [dict get $result message]]
} -result {1 1}

test spectrum-arguments {the script takes no arguments} -body {
    set result [run noise_spectrum.tcl 4000 {enc_noise.dat enc_noise.dat enc_parts.txt enc_parts.txt}]
    list [dict get $result status] [dict get $result message]
} -result {1 {noise_spectrum: usage: tclsh measure/noise_spectrum.tcl}}

tcltest::cleanupTests
