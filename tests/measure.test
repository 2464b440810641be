package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches measure.tcl]

# HELPERS

proc case {name} {
    return [file join $::here cases $name]
}

# Run a post script in its own tclsh, as the sign-off tool does.
proc post {name args} {
    set script [file join $::root benches post_$name.tcl]
    close [file tempfile error_path]
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2> $error_path} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            file delete $error_path
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set channel [open $error_path r]
    set errors [read $channel]
    close $channel
    file delete $error_path

    set figures [dict create]
    set text {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> figure value]} {
            dict set figures $figure $value
        } elseif {$line ne ""} {
            lappend text $line
        }
    }
    return [dict create status $status figures $figures text $text errors $errors]
}

proc figure {result name} {
    return [dict get $result figures $name]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

proc failure {result} {
    if {[dict get $result status] == 0} {
        return "exit status 0"
    }
    if {[dict size [dict get $result figures]] > 0} {
        return "figures printed: [dict get $result figures]"
    }
    if {[string trim [dict get $result errors]] eq ""} {
        return "no message on stderr"
    }
    return failed
}

proc scratch_directory {} {
    close [file tempfile path]
    file delete $path
    file mkdir $path
    return $path
}

# A scratch folder holding empty files of the given names, set as
# SIGNOFF_DIR
proc case_directory {names} {
    set directory [scratch_directory]
    foreach name $names {
        close [open [file join $directory $name] w]
    }
    set ::env(SIGNOFF_DIR) $directory
    return $directory
}

# FREQUENCY RESPONSE

test ac-1 {first-order response gives its 8 MHz corner} {
    near [figure [post ac [case ac_rc.dat] [case zout_rl.dat]] bw_mhz] 8.0 0.16
} ok

test ac-2 {monotonic response has no peaking} {
    figure [post ac [case ac_rc.dat] [case zout_rl.dat]] peaking_db
} 0

test ac-3 {shelf is the gate droop at the last point below the corner} {
    set f [expr {10.0 ** 6.9}]
    near [figure [post ac [case ac_rc.dat] [case zout_rl.dat]] shelf_db] \
        [expr {10.0 * log10(1.0 + ($f / 20e6) ** 2)}] 0.001
} ok

test ac-4 {second order with Q = 1 peaks by 1.25 dB} {
    near [figure [post ac [case ac_q1.dat] [case zout_rl.dat]] peaking_db] \
        [expr {-10.0 * log10(0.75)}] 0.05
} ok

test ac-5 {second order with Q = 1 has its corner at 1.272 fn} {
    near [figure [post ac [case ac_q1.dat] [case zout_rl.dat]] bw_mhz] \
        [expr {5.0 * sqrt((1.0 + sqrt(5.0)) / 2.0)}] 0.1
} ok

test ac-6 {flat response has no bandwidth and prints nothing} {
    failure [post ac [case ac_flat.dat] [case zout_rl.dat]]
} failed

test ac-7 {peaking is taken against the lowest frequency} {
    near [measure::peaking {0.5 1.0 0.2}] [expr {20.0 * log10(2.0)}] 1e-9
} ok

test ac-8 {zero gain has no dB value} -body {
    measure::bandwidth {1e3 1e4 1e5} {1.0 0.0 0.0}
} -returnCodes error -match glob -result {*no dB value*}

# LINE IMPEDANCE

proc rl_impedance {f} {
    set reactance [expr {sqrt(500.0 ** 2 - 74.0 ** 2) / 150e3}]
    return [expr {hypot(74.0, $reactance * $f)}]
}

test zout-1 {series RL gives its impedance at 1 MHz} {
    near [figure [post ac [case ac_rc.dat] [case zout_rl.dat]] z_1mhz_ohm] [rl_impedance 1e6] 0.01
} ok

test zout-2 {series RL passes 500 ohm at 150 kHz} {
    near [figure [post ac [case ac_rc.dat] [case zout_rl.dat]] z_500_khz] 150.0 0.3
} ok

test zout-3 {impedance that stays below 500 ohm prints no crossing} {
    set result [post ac [case ac_rc.dat] [case zout_flat.dat]]
    list [dict get $result status] [dict exists $result figures z_500_khz] \
        [near [figure $result z_1mhz_ohm] 74.0 1e-6] \
        [string match {z_500_khz not printed*stays below*} [lindex [dict get $result text] 0]]
} {0 0 ok 1}

test zout-4 {impedance above 500 ohm from the first point prints no crossing} {
    set result [post ac [case ac_rc.dat] [case zout_high.dat]]
    list [dict get $result status] [dict exists $result figures z_500_khz] \
        [string match {z_500_khz not printed*already above*} [lindex [dict get $result text] 0]]
} {0 0 1}

test zout-5 {sweep that stops short of 1 MHz fails} {
    failure [post ac [case ac_rc.dat] [case zout_narrow.dat]]
} failed

test zout-6 {crossing is interpolated on log scales and the first one is taken} {
    near [measure::rise_frequency {1.0 10.0 100.0 1000.0} {100.0 1000.0 100.0 1000.0} 500.0] 5.0 1e-9
} ok

test zout-7 {impedance at a frequency between points follows a power law} {
    near [measure::impedance_at {1e5 1e6 1e7} {10.0 1000.0 1e5} 3.16227766e5] 100.0 1e-3
} ok

test zout-8 {zero impedance is refused} -body {
    measure::impedance_at {1e5 1e6 1e7} {10.0 0.0 1e5} 1e6
} -returnCodes error -match glob -result {*not positive*}

test zout-9 {one data file where two are needed} {
    failure [post ac [case ac_rc.dat]]
} failed

# STEP RESPONSE

test step-1 {rising edge worse than falling} {
    set result [post step [case step_up_worse.dat]]
    list [near [figure $result overshoot_up_pct] 16.30 0.5] \
        [near [figure $result overshoot_down_pct] 4.60 0.5] \
        [expr {[figure $result overshoot_pct] == [figure $result overshoot_up_pct]}]
} {ok ok 1}

test step-2 {falling edge worse than rising} {
    set result [post step [case step_down_worse.dat]]
    list [near [figure $result overshoot_up_pct] 4.60 0.5] \
        [near [figure $result overshoot_down_pct] 16.30 0.5] \
        [expr {[figure $result overshoot_pct] == [figure $result overshoot_down_pct]}]
} {ok ok 1}

test step-3 {monotonic edges give zero overshoot} {
    measure::overshoot {0 1 2 3 4 5 6 7} \
        {0.35 0.35 0.4 0.4 0.4 0.35 0.35 0.35} \
        {0.35 0.35 0.36 0.38 0.39 0.38 0.36 0.35}
} {up 0.0 down 0.0}

test step-4 {no falling edge} -body {
    measure::overshoot {0 1 2 3 4} {0.35 0.35 0.4 0.4 0.4} {0.35 0.35 0.4 0.4 0.4}
} -returnCodes error -match glob -result {no falling edge*}

test step-5 {flat stimulus has no edges} -body {
    measure::overshoot {0 1 2 3} {0.35 0.35 0.35 0.35} {0.35 0.35 0.35 0.35}
} -returnCodes error -match glob -result {*no edges*}

test step-6 {line that stays put is not following} -body {
    measure::overshoot {0 1 2 3 4 5} {0.35 0.35 0.4 0.4 0.35 0.35} {0.3 0.3 0.3 0.3 0.3 0.3}
} -returnCodes error -match glob -result {*not following*}

test step-7 {inverted line is not following} -body {
    measure::overshoot {0 1 2 3 4 5} {0.35 0.35 0.4 0.4 0.35 0.35} {0.4 0.4 0.35 0.35 0.4 0.4}
} -returnCodes error -match glob -result {*not following*}

test step-8 {x minus line dips further on the falling edge} {
    set result [post step [case step_up_worse.dat]]
    lmap name {x_line_min_up_mv x_line_min_down_mv x_line_min_mv} {
        near [figure $result $name] [dict get {x_line_min_up_mv 220.0 x_line_min_down_mv 170.0
            x_line_min_mv 170.0} $name] 0.01
    }
} {ok ok ok}

test step-9 {x minus line dips further on the rising edge} {
    set result [post step [case step_down_worse.dat]]
    lmap name {x_line_min_up_mv x_line_min_down_mv x_line_min_mv} {
        near [figure $result $name] [dict get {x_line_min_up_mv 170.0 x_line_min_down_mv 220.0
            x_line_min_mv 170.0} $name] 0.01
    }
} {ok ok ok}

test step-10 {least value per step ignores what comes before the first edge} {
    measure::least_per_step {0 1 2 3 4 5 6 7} {0 0 1 1 1 0 0 0} {-5 3 2 4 7 6 -1 8}
} {up 2 down -1}

test step-11 {record without the x column fails} {
    failure [post step [case step_no_x.dat]]
} failed

# LOAD STEPS

# Settling of an exponential recovery that starts at the end of a 1 ns edge.
proc settle_ns {amplitude tau} {
    return [expr {1.0 + $tau * 1e9 * log(abs($amplitude) / 0.5e-3)}]
}

proc kick_figures {result} {
    lmap name {kick_in_peak_mv kick_in_settle_ns kick_in_shift_mv kick_out_peak_mv
            kick_out_settle_ns kick_out_shift_mv kick_peak_mv kick_settle_ns} {
        figure $result $name
    }
}

proc compare {values expected tolerance} {
    lmap value $values target $expected {near $value $target $tolerance}
}

test kick-1 {step into the line worse on both figures} {
    compare [kick_figures [post kick [case kick_in_worse.dat]]] \
        [list 20.15 [settle_ns 20e-3 80e-9] 0.15 10.2 [settle_ns 10e-3 40e-9] -0.2 \
            20.15 [settle_ns 20e-3 80e-9]] 0.01
} {ok ok ok ok ok ok ok ok}

test kick-2 {step out of the line worse on both figures} {
    compare [kick_figures [post kick [case kick_out_worse.dat]]] \
        [list 10.15 [settle_ns 10e-3 40e-9] 0.15 20.2 [settle_ns 20e-3 80e-9] -0.2 \
            20.2 [settle_ns 20e-3 80e-9]] 0.01
} {ok ok ok ok ok ok ok ok}

test kick-3 {larger peak into the line, slower settling out of it} {
    compare [kick_figures [post kick [case kick_mixed.dat]]] \
        [list 20.15 [settle_ns 20e-3 30e-9] 0.15 8.2 [settle_ns 8e-3 100e-9] -0.2 \
            20.15 [settle_ns 8e-3 100e-9]] 0.01
} {ok ok ok ok ok ok ok ok}

test kick-4 {line still recovering late in the window fails} {
    failure [post kick [case kick_unsettled.dat]]
} failed

test kick-5 {load current that never steps out of the line fails} {
    failure [post kick [case kick_one_way.dat]]
} failed

test kick-6 {load current of the wrong sign fails} {
    failure [post kick [case kick_reversed.dat]]
} failed

test kick-7 {record without the line fails} {
    failure [post kick [case kick_missing_column.dat]]
} failed

test kick-8 {garbled record fails} {
    failure [post kick [case kick_garbled.dat]]
} failed

test kick-12 {load current that swings from into to out without rest fails} -body {
    measure::kick_edges {0 1 2 3 4 5 6 7} {0.0 0.0 2e-6 2e-6 -2e-6 -2e-6 -2e-6 -2e-6}
} -returnCodes error -match glob -result {*does not return to rest*}

test kick-13 {edges found at the step into, the return and the step out} {
    measure::kick_edges {0 1 2 3 4 5 6 7 8 9} {0.0 0.0 2e-6 2e-6 0.0 0.0 -2e-6 -2e-6 -2e-6 -2e-6}
} {1 3 5}

# Fourteen samples 1 ns apart: the line leaves the band, comes back, leaves
# again and is within it from sample 6 on.
test kick-9 {settling is the last entry into the band} {
    set time {}
    for {set i 0} {$i < 14} {incr i} {
        lappend time [expr {$i * 1e-9}]
    }
    set line {0.0 2e-3 0.2e-3 1.5e-3 0.1e-3 1.0e-3 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0}
    set result [measure::recovery $time $line 0 13]
    list [near [dict get $result peak] 2e-3 1e-12] [near [dict get $result settle] 5.5e-9 1e-15]
} {ok ok}

test kick-10 {line that drifts to the end never settles} -body {
    set time {}
    set line {}
    for {set i 0} {$i <= 20} {incr i} {
        lappend time [expr {$i * 1e-9}]
        lappend line [expr {$i * 1e-3}]
    }
    measure::recovery $time $line 0 20
} -returnCodes error -match glob -result {*never settles*}

test kick-11 {line that stays within the band settles at once} {
    dict get [measure::recovery {0 1 2 3 4 5 6 7 8 9 10 11} \
        {0.0 0.3e-3 0.1e-3 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0} 0 11] settle
} 0.0

# OUTPUT RESISTANCE SPAN

test span-1 {longer run first} {
    set result [post span [case span_long_first.dat]]
    lmap name {span_mv span_low_v span_high_v rout_min_ohm} {figure $result $name}
} {360 0.2 0.56 300}

test span-2 {longer run second} {
    set result [post span [case span_long_second.dat]]
    lmap name {span_mv span_low_v span_high_v rout_min_ohm} {figure $result $name}
} {450 0.245 0.695 450}

test span-3 {lower limit leaves only the second run} {
    set result [post span -limit 250 [case span_long_first.dat]]
    lmap name {span_mv span_low_v span_high_v rout_min_ohm} {figure $result $name}
} {90 0.74 0.83 100}

test span-4 {lower limit leaves only the first run} {
    set result [post span -limit 200 [case span_long_second.dat]]
    lmap name {span_mv span_low_v span_high_v rout_min_ohm} {figure $result $name}
} {45 0.11 0.155 100}

test span-5 {no qualifying point measures zero} {
    set result [post span [case span_none.dat]]
    list [dict get $result status] [dict get $result figures] [llength [dict get $result text]]
} {0 {span_mv 0} 1}

test span-6 {runs of equal width take the first} {
    set result [measure::span {0.1 0.2 0.3 0.4 0.6 0.7} {0.102 0.203 0.4 0.4025 0.602 0.8} \
        {1e-5 1e-5 1e-5 1e-5 1e-5 1e-5}]
    list [near [dict get $result span_mv] 100.0 1e-6] [near [dict get $result span_low_v] 0.1 1e-9]
} {ok ok}

test span-7 {resistance at the limit qualifies, negative does not} {
    dict get [measure::span {0.0 1.0 2.0 3.0} {250.0 251.0 1.0 3.5} {1.0 1.0 1.0 1.0} 250] span_mv
} 1000.0

test span-8 {fewer than three points} -body {
    measure::span {0.1 0.2} {0.1 0.2} {1e-5 1e-5}
} -returnCodes error -match glob -result {*at least 3*}

test span-9 {zero test current} -body {
    measure::span {0.1 0.2 0.3} {0.1 0.2 0.3} {0 0 0}
} -returnCodes error -match glob -result {*test current is zero*}

# STARTUP

test startup-1 {t95 is taken after the last upward crossing} {
    set result [post startup [case startup_good.dat]]
    list [near [figure $result iref_final_ua] 1.0 0.001] \
        [near [figure $result t95_us] [expr {2.0 + 2.0 * log(20.0)}] 0.02]
} {ok ok}

test startup-2 {dead reference prints its final value and no t95} {
    set result [post startup [case startup_dead.dat]]
    list [dict get $result status] [dict keys [dict get $result figures]] \
        [near [figure $result iref_final_ua] 0.012 0.0001] \
        [string match {t95 not printed*} [lindex [dict get $result text] 0]]
} {0 iref_final_ua ok 1}

test startup-3 {final value of exactly 0.5 uA is inside the window} {
    set result [post startup [case startup_edge.dat]]
    list [figure $result iref_final_ua] [near [figure $result t95_us] 4.995 0.0001]
} {0.5 ok}

test startup-4 {settled from the first sample} {
    measure::t95 {1e-6 2e-6 3e-6} {1e-6 1e-6 1e-6}
} 1e-6

# OUTPUT COMPLIANCE

proc compliance_figures {result} {
    lmap name {out1_compliance_v out1_headroom_v out1_ua} {figure $result $name}
}

test compliance-1 {current that falls away leaves the band downward} {
    compare [compliance_figures [post compliance [case compliance_knee.dat]]] \
        {0.71902 0.36098 1.3} 1e-5
} {ok ok ok}

test compliance-2 {current that rises leaves the band upward, a high current below the diode aside} {
    compare [compliance_figures [post compliance [case compliance_rising.dat]]] \
        {0.94208 0.37792 0.7} 1e-5
} {ok ok ok}

test compliance-3 {current within 1 % up to the supply fails} {
    set result [post compliance [case compliance_flat.dat]]
    list [failure $result] [string match {*stays within 1 % up to the end*} [dict get $result errors]]
} {failed 1}

test compliance-4 {current outside 1 % at every sample above the diode fails} {
    set result [post compliance [case compliance_steep.dat]]
    list [failure $result] [string match {*outside 1 % of 1.525e-06 A at every sample*} [dict get $result errors]]
} {failed 1}

test compliance-5 {current of the wrong sign fails} {
    set result [post compliance [case compliance_reversed.dat]]
    list [failure $result] [string match {*-1.3e-06 A, not positive*} [dict get $result errors]]
} {failed 1}

test compliance-6 {operating point is interpolated where the sweep crosses the diode} {
    set result [measure::compliance {0.0 0.1 0.2 0.3 0.4} {1.0 1.0 1.0 1.0 0.5} \
        {0.16 0.16 0.14 0.14 0.14}]
    lmap name {compliance diode current} target {0.302 0.15 1.0} {
        near [dict get $result $name] $target 1e-9
    }
} {ok ok ok}

test compliance-7 {sweep that starts at the diode's voltage takes its first sample} {
    dict get [measure::compliance {0.2 0.3 0.4} {1.0 1.0 0.5} {0.2 0.2 0.2}] current
} 1.0

test compliance-8 {diode voltage above the sweep fails} -body {
    measure::compliance {0.0 0.1 0.2 0.3} {1.0 1.0 1.0 0.5} {0.5 0.5 0.5 0.5}
} -returnCodes error -match glob -result {*outside the sweep*}

test compliance-9 {sweep that falls fails} -body {
    measure::compliance {0.4 0.3 0.2 0.1} {0.5 1.0 1.0 1.0} {0.15 0.15 0.15 0.15}
} -returnCodes error -match glob -result {*not strictly increasing*}

test compliance-10 {missing, garbled and short of a column, each fails} {
    lmap name {missing.dat compliance_garbled.dat compliance_missing_column.dat} {
        failure [post compliance [case $name]]
    }
} {failed failed failed}

# BAD INPUT

test input-1 {missing file fails in every post script} {
    lmap name {step span startup kick} {failure [post $name [case missing.dat]]}
} {failed failed failed failed}

test input-12 {missing file fails the ac post, either one} {
    list [failure [post ac [case missing.dat] [case zout_rl.dat]]] \
        [failure [post ac [case ac_rc.dat] [case missing.dat]]]
} {failed failed}

test input-2 {missing column} {
    failure [post ac [case ac_missing_column.dat] [case zout_rl.dat]]
} failed

test input-3 {non-numeric field} {
    failure [post ac [case ac_garbled.dat] [case zout_rl.dat]]
} failed

test input-4 {infinite field} {
    failure [post ac [case ac_infinite.dat] [case zout_rl.dat]]
} failed

test input-5 {empty file} {
    failure [post ac [case empty.dat] [case zout_rl.dat]]
} failed

test input-6 {scale out of order} {
    failure [post ac [case ac_unsorted.dat] [case zout_rl.dat]]
} failed

test input-7 {too few points} {
    failure [post ac [case ac_short.dat] [case zout_rl.dat]]
} failed

test input-8 {no path and no SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    failure [post ac]
} -cleanup {
    array set ::env $saved
} -result failed

test input-9 {data file is found in SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set directory [scratch_directory]
    file copy [case step_up_worse.dat] [file join $directory step.dat]
    set ::env(SIGNOFF_DIR) $directory
} -body {
    near [figure [post step] overshoot_pct] 16.30 0.5
} -cleanup {
    file delete -force $directory
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result ok

test input-10 {missing column reported by the reader} -body {
    measure::read_table [case ac_missing_column.dat] {frequency gain gate}
} -returnCodes error -match glob -result {*missing column gate*}

test input-11 {garbled field reported with its line} -body {
    measure::read_table [case ac_garbled.dat] {frequency gain gate}
} -returnCodes error -match glob -result {*ac_garbled.dat:4: not a number*}

# POWER-DOWN RECORDS

test powerdown-1 {reference copy at the window's ends is inside, just past them outside} {
    lmap iref {0.5 2.0 0.499 2.001 1.0} {expr {[measure::reference_problem $iref] eq ""}}
} {1 1 0 0 1}

test powerdown-2 {off current in nA, a record of the wrong sign fails} -body {
    list [near [measure::off_current_na {0 1 2 3} {4e-9 4e-9 6e-9 6e-9} 0 3] 5.0 1e-9] \
        [catch {measure::off_current_na {0 1 2 3} {-4e-9 -4e-9 -6e-9 -6e-9} 0 3} message] $message
} -match glob -result {ok 1 {*-5 nA*wrong sign*}}

test powerdown-3 {bands are 1 mV on the line and 1 % of each output} {
    lmap signal [measure::banded {iout1 {1 2} line {3 4}} {iout1 line} {2e-6 0.3}] {
        near [lindex $signal 3] [expr {[lindex $signal 0] eq "line" ? 1e-3 : 2e-8}] 1e-15
    }
} {ok ok}

test powerdown-4 {worst rise: outputs in percent of each running value, line in mV, over every window} {
    set signals [list {iout1 {1.0 1.5 1.0 1.2} 1.0 0.01} {iout2 {2.0 2.0 2.0 2.6} 2.0 0.02} \
        {line {0.3 0.3 0.302 0.3} 0.3 0.001}]
    lmap value [measure::worst_excess $signals {{0 1} {2 3}}] {format %.6g $value}
} {50 2}

test powerdown-5 {worst rise is never below zero} {
    measure::worst_excess [list {iout1 {0.5 0.9} 1.0 0.01} {line {0.1 0.2} 0.3 0.001}] {{0 1}}
} {0.0 0.0}

# MODE RECORDS

test sequence-1 {edges in the expected directions are returned as logic_edges gives them} {
    set time {0 1 2 3 4 5}
    set logic {0 0 1 1 0 0}
    set supply {1 1 1 1 1 1}
    expr {[measure::edge_sequence hs $time $logic $supply {rise fall}]
        eq [measure::logic_edges $time $logic $supply]}
} 1

test sequence-2 {edges in another order fail, naming the input and each edge} -body {
    measure::edge_sequence hs {0 1e-6 2e-6 3e-6} {0 1 1 1} {1 1 1 1} {rise fall}
} -returnCodes error -result {hs edges in the record to 3 us: rise at 0.5 us; expected rise, fall}

test sequence-3 {pd edges are named pd} -body {
    measure::pd_edges {0 1e-6 2e-6} {1 1 1} {1 1 1} fall
} -returnCodes error -result {pd edges in the record to 2 us: none; expected fall}

test case-1 {case and file on the command line} {
    measure::case_path mode_ {hs hs_pulse} {hs_pulse /no/such/file.dat}
} {hs_pulse /no/such/file.dat}

test case-2 {unknown case fails} -body {
    measure::case_path mode_ {hs hs_pulse} {fast data.dat}
} -returnCodes error -result {unknown case fast; expected one of: hs, hs_pulse}

test case-3 {a file without its case fails} -body {
    measure::case_path mode_ {hs hs_pulse} data.dat
} -returnCodes error -match glob -result {usage: * ?CASE FILE?}

test case-4 {the one data file of a case is found in SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set directory [case_directory {mode_hs_pulse.dat other.dat}]
} -body {
    expr {[measure::case_path mode_ {hs hs_pulse} {}] eq [list hs_pulse [file join $directory mode_hs_pulse.dat]]}
} -cleanup {
    file delete -force $directory
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result 1

test case-5 {no data file of a case in SIGNOFF_DIR fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set directory [case_directory {mode_glitch.dat}]
} -body {
    measure::case_path mode_ {hs hs_pulse} {}
} -cleanup {
    file delete -force $directory
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -returnCodes error -match glob -result {expected one of mode_hs.dat, mode_hs_pulse.dat in *, found none}

test case-6 {two data files in SIGNOFF_DIR fail} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set directory [case_directory {mode_hs.dat mode_hs_pulse.dat}]
} -body {
    measure::case_path mode_ {hs hs_pulse} {}
} -cleanup {
    file delete -force $directory
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -returnCodes error -match glob -result {*found mode_hs.dat, mode_hs_pulse.dat}

test case-7 {no arguments and no SIGNOFF_DIR fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    measure::case_path mode_ {hs hs_pulse} {}
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {no data file given and SIGNOFF_DIR is not set}

test deviation-1 {a dip larger than the rise} {
    near [measure::deviation {1.0 1.2 0.7 1.1} 1.0 0 3] 0.3 1e-12
} ok

test deviation-2 {a rise larger than the dip} {
    near [measure::deviation {1.0 0.9 1.4 1.1} 1.0 0 3] 0.4 1e-12
} ok

test deviation-3 {only samples first to last count} {
    near [measure::deviation {5.0 1.1 0.95 -3.0} 1.0 1 2] 0.1 1e-12
} ok

test deviation-4 {a window without samples fails} -body {
    list [catch {measure::deviation {1 2 3} 1.0 2 1} first] $first \
        [catch {measure::deviation {1 2 3} 1.0 1 3} second] $second
} -result {1 {no samples from 2 to 1 in 3} 1 {no samples from 1 to 3 in 3}}

cleanupTests
