package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches measure.tcl]
source [file join $root model fit.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc response {name} {
    return [fit::read_response [case $name] {lvf in line x}]
}

# Relative error within tolerance
proc close_to {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

proc fitted {parameters expected tolerance} {
    set misses {}
    dict for {name value} $expected {
        if {![close_to [dict get $parameters $name] $value $tolerance]} {
            lappend misses "$name [dict get $parameters $name] against $value"
        }
    }
    return $misses
}

# LEAST SQUARES

test least-squares-exact {three equations, two unknowns, consistent} -body {
    lmap value [fit::least_squares {{1 0} {0 1} {1 1}} {2e-6 -3e3 -2999.999998}] {format %.6g $value}
} -result {2e-06 -3000}

test least-squares-singular {two equal columns leave the unknowns undetermined} -body {
    fit::least_squares {{1 1} {2 2} {3 3}} {1 2 3}
} -returnCodes error -match glob -result {*singular*}

test least-squares-short {fewer equations than unknowns} -body {
    fit::least_squares {{1 2 3}} {1}
} -returnCodes error -match glob -result {*1 equations for 3 unknowns*}

# FOLLOWER AND LINE
# The cases are the small-signal network with known parameters, written by
# tests/cases/make_model_cases.tcl.

test follower-known {gin, g1, gm2, the line's admittance and cgs come back} -body {
    set parameters [fit::follower [response model_input.dat] [response model_line.dat] 30e6]
    fitted $parameters {gin 115e-6 g1 129e-6 gm2 77e-6 gl 6.3e-6 cl 1.08e-12 cgs 4e-15} 0.01
} -result {}

test follower-coupled {the capacitance from x to the line comes back beside cgs} -body {
    set parameters [fit::follower [response model_coupled_input.dat] [response model_coupled_line.dat] 30e6]
    fitted $parameters {gin 115e-6 g1 129e-6 gm2 77e-6 gl 6.3e-6 cl 1.08e-12 cgs 1e-15 cxl 3e-15} 0.01
} -result {}

test follower-no-coupling {cxl comes back as zero where x and the line do not couple} -body {
    set parameters [fit::follower [response model_input.dat] [response model_line.dat] 30e6]
    expr {abs([dict get $parameters cxl]) < 1e-18}
} -result 1

test x-node-coupled {the Rz-Cc network comes back with x and the line coupled} -body {
    set input [response model_coupled_input.dat]
    set line [response model_coupled_line.dat]
    set parameters [fit::x_node $input $line [fit::follower $input $line 30e6] 30e6]
    fitted $parameters {gx 0.65e-6 cx 55e-15 rz 25e3 cc 1.2e-12} 0.01
} -result {}

test follower-swapped-feedback {positive feedback is no follower to fit} -body {
    fit::follower [response model_swapped_input.dat] [response model_swapped_line.dat] 30e6
} -returnCodes error -match glob -result {*not a transconductance*}

test follower-runs-swapped {the line run given as the input run fails} -body {
    fit::follower [response model_line.dat] [response model_input.dat] 30e6
} -returnCodes error -match glob -result {*gin fitted as -1.002, not a transconductance*}

test follower-narrow-band {a band with too few points fails} -body {
    fit::follower [response model_input.dat] [response model_line.dat] 1.5e3
} -returnCodes error -match glob -result {*at least 5 needed*}

# X NODE

test x-node-known {gx, cx and the Rz-Cc network come back} -body {
    set input [response model_input.dat]
    set line [response model_line.dat]
    set parameters [fit::x_node $input $line [fit::follower $input $line 30e6] 30e6]
    fitted $parameters {gx 0.65e-6 cx 55e-15 rz 25e3 cc 1.2e-12} 0.01
} -result {}

test x-node-fast-rzcc {an Rz-Cc network a decade faster is found as well} -body {
    set input [response model_fast_input.dat]
    set line [response model_fast_line.dat]
    set parameters [fit::x_node $input $line [fit::follower $input $line 30e6] 30e6]
    fitted $parameters {gx 0.65e-6 cx 55e-15 rz 5e3 cc 0.6e-12} 0.01
} -result {}

test x-node-no-loop {a line resistance beyond what g1 alone gives leaves no loop} -body {
    set input [response model_input.dat]
    set line [response model_line.dat]
    fit::x_node $input $line [dict create gin 115e-6 g1 1.0 gm2 77e-6 gl 0.0] 30e6
} -returnCodes error -match glob -result {*leaves no loop gain*}

# INPUT NETWORK AND LOAD

test level-known {the level generator's 83 kohm and 7.6 pF} -body {
    set shunt [fit::shunt [response model_level.dat] lvf 30e6 4e-15]
    fitted $shunt [dict create g [expr {1.0 / 83e3}] c 7.6e-12] 0.01
} -result {}

test load-known {the load's 25 nS and 1.1 pF, read from the source's current} -body {
    fitted [fit::load [case model_load.dat] 30e6] {g 25e-9 c 1.1e-12} 0.01
} -result {}

# DC LIMITS

test limit-out-of-line {the line falls 100 mV at 6.58 uA pulled out of it} -body {
    format %.4g [fit::limit [case model_sink.dat] 0.1]
} -result 6.58e-06

test limit-out-of-x {the line rises 100 mV at 6.58 uA pulled out of x} -body {
    format %.4g [fit::limit [case model_follower.dat] 0.1]
} -result 6.58e-06

test limit-small-move {50 mV is reached earlier, at 5.58 uA} -body {
    format %.4g [fit::limit [case model_sink.dat] 0.05]
} -result 5.58e-06

test limit-never {the line never moves 1 V} -body {
    fit::limit [case model_sink.dat] 1.0
} -returnCodes error -match glob -result {*moves less than 1e+03 mV*}

# BAD INPUT

test read-missing {a missing response file fails} -body {
    fit::read_response [case model_none.dat] {lvf in line x}
} -returnCodes error -match glob -result {*file not found*}

test read-garbled {a garbled field fails} -body {
    fit::read_response [case model_garbled.dat] {lvf in line x}
} -returnCodes error -match glob -result {*not a number: 0.12.3e-4x*}

test read-missing-column {a response without x fails} -body {
    fit::read_response [case model_missing_column.dat] {lvf in line x}
} -returnCodes error -match glob -result {*missing column x_re*}

test load-garbled {the load read from a response file with other columns fails} -body {
    fit::load [case model_input.dat] 30e6
} -returnCodes error -match glob -result {*missing column copy_re*}

test limit-not-from-zero {a DC sweep that does not start at zero fails} -setup {
    set path [file join [temporaryDirectory] shifted.dat]
    set channel [open $path w]
    puts $channel "i-sweep line\n1e-6 0.3\n2e-6 0.3\n3e-6 0.5"
    close $channel
} -body {
    fit::limit $path 0.1
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*does not start at zero*}

test point-known {the operating point file is read by name} -setup {
    set path [file join [temporaryDirectory] point.txt]
    set channel [open $path w]
    puts $channel "iref 1.0125E-06\nline 0.297974\nx 0.559865"
    close $channel
} -body {
    dict get [fit::read_point $path {iref line x}] line
} -cleanup {
    file delete $path
} -result 0.297974

test point-missing-name {a missing value fails} -setup {
    set path [file join [temporaryDirectory] point.txt]
    set channel [open $path w]
    puts $channel "iref 1.0125E-06\nline 0.297974"
    close $channel
} -body {
    fit::read_point $path {iref line x}
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*no value of x*}

test point-garbled {a value that is no number fails} -setup {
    set path [file join [temporaryDirectory] point.txt]
    set channel [open $path w]
    puts $channel "iref 1.0125E-06\nline nan(ind)\nx 0.559865"
    close $channel
} -body {
    fit::read_point $path {iref line x}
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*not a name and a number*}

# THE BENCH OUTSIDE SIGNOFF

test bench-without-signoff {the model bench fails when signoff has not set up its run} -body {
    set environment [array get ::env]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {exec [info nameofexecutable] [file join $::root model bench.tcl] 2>@1} output]
    array set ::env $environment
    list $status [string match "*SIGNOFF_DIR is not set*" $output]
} -result {1 1}

cleanupTests
