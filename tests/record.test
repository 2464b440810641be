package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches measure.tcl]
source [file join $root model cycles.tcl]

# HELPERS

proc case {name} {
    return [file join $::here cases $name]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

proc near_all {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "[llength $values] values, expected [llength $expected]"
    }
    foreach value $values wanted $expected {
        set result [near $value $wanted $tolerance]
        if {$result ne "ok"} {
            return $result
        }
    }
    return ok
}

proc scratch_directory {} {
    close [file tempfile path]
    file delete $path
    file mkdir $path
    return $path
}

# Run model/record.tcl; returns its exit status and what it wrote to stderr.
proc record {args} {
    set script [file join $::root model record.tcl]
    close [file tempfile error_path]
    set code [catch {exec [info nameofexecutable] $script {*}$args 2> $error_path} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        file delete $error_path
        return -options $options $output
    }
    set channel [open $error_path]
    set errors [string trim [read $channel]]
    close $channel
    file delete $error_path
    return [list [expr {$code ? 1 : 0}] $errors]
}

# The kicked line in tests/cases/record_kicks.dat, in volts from rest.
set kick_peaks {0.012 -0.025 0.008 0.031 -0.030 0.005}
set kick_samples {0.0004 -0.0002 0.0015 -0.0009 0.0003 -0.0011}

# CLOCK EDGES

test edges-1 {a 1 ns edge from 0 to 1.2 V crosses half its swing halfway} {
    near_all [cycles::edges {0 1e-9 2e-9 3e-9 4e-9} {0 0 1.2 1.2 0} up] {1.5e-9} 1e-15
} ok

test edges-2 {falling edges are not rising ones} {
    near_all [cycles::edges {0 1e-9 2e-9 3e-9 4e-9} {0 0 1.2 1.2 0} down] {3.5e-9} 1e-15
} ok

test edges-3 {a crossing at 90 % of the swing lies near the top of the edge} {
    near_all [cycles::edges {0 1e-9 2e-9 3e-9 4e-9} {0 0 1.2 1.2 0} down 0.9] {3.1e-9} 1e-15
} ok

test edges-4 {a flat clock has no edges} -body {
    cycles::edges {0 1 2 3} {1.2 1.2 1.2 1.2} up
} -returnCodes error -match glob -result {*flat*}

# WAVEFORM VALUES

test mean-1 {mean of a ramp over its second half} {
    near [cycles::mean {0 1 2} {0 1 2} 1.0 2.0] 1.5 1e-12
} ok

test mean-2 {mean of a ramp between samples, with interpolated ends} {
    near [cycles::mean {0 1 2} {0 1 2} 0.5 1.5] 1.0 1e-12
} ok

test mean-3 {mean of a step weighs time, not samples} {
    near [cycles::mean {0 1 1.1 4} {0 0 3 3} 0.0 4.0] [expr {(0.05 * 3.0 + 2.9 * 3.0) / 4.0}] 1e-12
} ok

test worst-1 {worst keeps the sign of the larger negative value} {
    list [cycles::worst {0.001 -0.003 0.002}] [cycles::worst {-0.003 0.001 0.002}]
} {-0.003 -0.003}

test worst-2 {worst keeps the sign of the larger positive value} {
    list [cycles::worst {-0.001 0.003 -0.002}] [cycles::worst {0.003 -0.002 -0.001}]
} {0.003 0.003}

test worst-3 {no values, no worst} -body {
    cycles::worst {}
} -returnCodes error -match glob -result {*no worst*}

test peak-1 {peak takes only samples inside the cycle} {
    near [cycles::peak {0 1 2 3 4} {0.5 0.31 0.27 0.32 0.5} 1 4 0.3] -0.03 1e-12
} ok

# RECORD

test record-1 {rest, sampled values and peaks of the kicked line} {
    set result [cycles::read_record [case record_kicks.dat]]
    list [near [dict get $result rest] 0.3 1e-12] \
        [near_all [dict get $result samples] $kick_samples 1e-9] \
        [near_all [dict get $result peaks] $kick_peaks 1e-9]
} {ok ok ok}

test record-2 {worst sampled value and worst peak of the kicked line} {
    set result [cycles::read_record [case record_kicks.dat]]
    list [near [cycles::worst [dict get $result samples]] 0.0015 1e-9] \
        [near [cycles::worst [dict get $result peaks]] 0.031 1e-9]
} {ok ok}

test record-3 {cycle mean of the first kick} {
    # 1 ns up to 12 mV, 44 ns down to 0.4 mV, 47 ns held, 1 ns back, over 200 ns
    set area [expr {0.5 * 1e-9 * 0.012 + 44e-9 * (0.012 + 0.0004) / 2.0 + 47e-9 * 0.0004 + 0.5 * 1e-9 * 0.0004}]
    set result [cycles::read_record [case record_kicks.dat]]
    near [lindex [dict get $result means] 0] [expr {0.3 + $area / 200e-9}] 1e-9
} ok

test record-4 {phase 2 rising before phase 1 falls} -body {
    cycles::read_record [case record_overlap.dat]
} -returnCodes error -match glob -result {*phases out of order or overlapping*}

test record-5 {clocks from the first sample leave no rest} -body {
    cycles::read_record [case record_no_rest.dat]
} -returnCodes error -match glob -result {*no rest*}

test record-6 {record without the line} -body {
    cycles::read_record [case record_missing_column.dat]
} -returnCodes error -match glob -result {*missing column line*}

test record-7 {garbled field} -body {
    cycles::read_record [case record_garbled.dat]
} -returnCodes error -match glob -result {*record_garbled.dat:44: not a number*}

test record-8 {missing record} -body {
    cycles::read_record [case record_nothing.dat]
} -returnCodes error -match glob -result {*file not found*}

test record-9 {a clock that never rises twice has no whole cycle} -body {
    cycles::analyse {0 1 2 3 4 5} {0 0 1 1 1 1} {0 0 0 0 1 0} {0.3 0.3 0.3 0.3 0.3 0.3}
} -returnCodes error -match glob -result {*no whole cycle*}

# DRIFT AND COMPARISON

test drift-1 {line that rises 0.5 mV over the record} {
    set means [concat [lrepeat 20 0.3] [lrepeat 10 0.3002] [lrepeat 20 0.3005]]
    near [cycles::drift $means 20] 0.0005 1e-12
} ok

test drift-2 {line that falls 0.5 mV over the record} {
    set means [concat [lrepeat 20 0.3005] [lrepeat 10 0.3002] [lrepeat 20 0.3]]
    near [cycles::drift $means 20] -0.0005 1e-12
} ok

test drift-3 {drift over the kicked line's first and last two cycles} {
    set result [cycles::read_record [case record_kicks.dat]]
    lassign [dict get $result means] m0 m1 - - m4 m5
    near [cycles::drift [dict get $result means] 2] [expr {($m4 + $m5 - $m0 - $m1) / 2.0}] 1e-15
} ok

test drift-4 {too few cycles for two separate sets} -body {
    cycles::drift [lrepeat 39 0.3] 20
} -returnCodes error -match glob -result {*drift needs*}

test compare-1 {largest differences, model less core, in both orders} {
    set core [dict create samples {0.001 0.002 0.0} peaks {0.010 -0.020 0.005}]
    set model [dict create samples {0.0015 0.001 0.0} peaks {0.012 -0.021 0.002}]
    set forward [cycles::compare $core $model 3]
    set core [dict create samples {0.0 0.002 0.001} peaks {0.005 -0.020 0.010}]
    set model [dict create samples {0.0 0.001 0.0015} peaks {0.002 -0.021 0.012}]
    set backward [cycles::compare $core $model 3]
    list [near [dict get $forward samples] -0.001 1e-15] [near [dict get $forward peaks] -0.003 1e-15] \
        [near [dict get $backward samples] -0.001 1e-15] [near [dict get $backward peaks] -0.003 1e-15]
} {ok ok ok ok}

test compare-2 {only the first cycles are compared} {
    set core [dict create samples {0.001 0.002 0.0} peaks {0.010 -0.020 0.005}]
    set model [dict create samples {0.001 0.0025 0.1} peaks {0.010 -0.020 0.1}]
    set result [cycles::compare $core $model 2]
    list [near [dict get $result samples] 0.0005 1e-15] [near [dict get $result peaks] 0.0 1e-15]
} {ok ok}

test compare-3 {a core record shorter than the comparison} -body {
    cycles::compare [dict create samples {0.0} peaks {0.0}] \
        [dict create samples {0.0 0.0} peaks {0.0 0.0}] 2
} -returnCodes error -match glob -result {core record holds 1 cycles, 2 compared}

# INPUT PATTERN

test pattern-1 {minimal standard generator: first draw and the 10,000th from seed 1} {
    set draws [cycles::draws 1 10000]
    list [near [lindex $draws 0] [expr {16807.0 / 2147483647.0}] 1e-18] \
        [near [lindex $draws end] [expr {1043618065.0 / 2147483647.0}] 1e-15]
} {ok ok}

test pattern-2 {a shorter pattern is the start of a longer one, inside its range} {
    set short [cycles::levels 1 4 10 0.15 0.45]
    set long [cycles::levels 1 4 300 0.15 0.45]
    set inside 1
    foreach values $long {
        foreach value $values {
            if {$value < 0.15 || $value > 0.45} {
                set inside 0
            }
        }
    }
    list [expr {[lmap values $long {lrange $values 0 9}] eq $short}] $inside \
        [expr {[lindex $long 0 0] != [lindex $long 1 0]}]
} {1 1 1}

test pattern-3 {a seed of zero would stay at zero} -body {
    cycles::draws 0 3
} -returnCodes error -match glob -result {seed must be*}

# SCRIPT

test script-1 {fit folder without the fitted corners} {
    set out [scratch_directory]
    try {
        file mkdir [file join $out fit]
        set result [record [file join $out record] --fit [file join $out fit]]
    } finally {
        file delete -force $out
    }
    list [lindex $result 0] [string match {*header.spice: file not found*} [lindex $result 1]]
} {1 1}

test script-2 {unknown arguments} {
    set result [record build/record --refit]
    list [lindex $result 0] [string match {*usage*} [lindex $result 1]]
} {1 1}

test script-3 {a simulation that fails fails the record} {
    set out [scratch_directory]
    try {
        foreach corner {tt ss_cold} {
            set fitted [file join $out fit spec model $corner]
            file mkdir $fitted
            foreach name {header.spice cells.spice fitted.sp nb_line.osdi} {
                set channel [open [file join $fitted $name] w]
                puts $channel "* empty"
                close $channel
            }
            set channel [open [file join $fitted point.txt] w]
            puts $channel "line 0.3"
            close $channel
        }
        set result [record [file join $out record] --fit [file join $out fit]]
    } finally {
        file delete -force $out
    }
    list [lindex $result 0] [string match {*ngspice*record.sp*} [lindex $result 1]]
} {1 1}

cleanupTests
