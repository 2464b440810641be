package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here cases make_runs.tcl]

# HELPERS

proc scratch_directory {} {
    close [file tempfile path]
    file delete $path
    file mkdir $path
    return $path
}

# Run the summary; returns the exit status, the table rows as lists and
# the error lines.
proc summary {out samples args} {
    set script [file join $::root scripts mc_summary.tcl]
    close [file tempfile error_path]
    set code [catch {exec [info nameofexecutable] $script $out $samples {*}$args \
        2> $error_path} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        file delete $error_path
        return -options $options $output
    }
    set channel [open $error_path]
    set errors [string trim [read $channel]]
    close $channel
    file delete $error_path
    regsub {\n?child process exited abnormally$} $output "" output
    set rows [lmap line [lrange [split [string trim $output] \n] 1 end] {regexp -all -inline {\S+} $line}]
    return [list [expr {$code ? 1 : 0}] $rows $errors]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

proc with_samples {body} {
    set out [scratch_directory]
    try {
        uplevel 1 [list set out $out]
        uplevel 1 $body
    } finally {
        file delete -force $out
    }
}

# Sample i reads offset + scale * (i - 10.5): over 20 samples the mean is
# the offset and sigma is scale * sqrt(35).
set sigma [expr {sqrt(35.0)}]

# SUMMARY

test mc-1 {mean, sigma and 3-sigma bounds per corner and figure} {
    with_samples {
        make_samples $out op ss_cold 20 {vline_v 0.42 0.002}
        make_samples $out op ss_hot 20 {vline_v 0.36 -0.001}
        make_samples $out kick ss_cold 20 {kick_settle_ns 400.0 20.0} post.log
        make_samples $out kick ss_hot 20 {kick_settle_ns 300.0 10.0} post.log
        lassign [summary $out 20 op.vline_v kick.kick_settle_ns] status rows errors
        set checks [list $status $errors [lmap row $rows {lrange $row 0 2}]]
        foreach row $rows expected [list \
                [list 0.42 [expr {0.002 * $sigma}]] [list 400.0 [expr {20.0 * $sigma}]] \
                [list 0.36 [expr {0.001 * $sigma}]] [list 300.0 [expr {10.0 * $sigma}]]] {
            lassign $row corner figure count mean deviation low high
            lassign $expected target spread
            lappend checks [near $mean $target [expr {1e-4 * $target}]] \
                [near $deviation $spread [expr {1e-4 * $spread}]] \
                [near $low [expr {$target - 3.0 * $spread}] [expr {1e-4 * $target}]] \
                [near $high [expr {$target + 3.0 * $spread}] [expr {1e-4 * $target}]]
        }
        set checks
    }
} [list 0 {} [list {ss_cold op.vline_v 20} {ss_cold kick.kick_settle_ns 20} {ss_hot op.vline_v 20} \
    {ss_hot kick.kick_settle_ns 20}] ok ok ok ok ok ok ok ok ok ok ok ok ok ok ok ok]

test mc-2 {nominal run beside the samples is left out} {
    with_samples {
        make_samples $out op ss_cold 20 {vline_v 0.42 0.002}
        make_run $out op ss_cold "vline_v = 9.0\n"
        lindex [summary $out 20 op.vline_v] 1 0 3
    }
} 0.42

test mc-3 {a missing sample fails} {
    with_samples {
        make_samples $out op ss_cold 20 {vline_v 0.42 0.002}
        file delete -force [file join $out spec op ss_cold_sample_7]
        lrange [summary $out 20 op.vline_v] 0 1
    }
} {1 {}}

test mc-4 {a sample without the figure fails} {
    with_samples {
        make_samples $out op ss_cold 20 {vline_v 0.42 0.002}
        make_run $out op ss_cold_sample_3 "idd_ua = 8.8\n"
        lindex [summary $out 20 op.vline_v] 2
    }
} {error: ss_cold_sample_3: op.vline_v printed 0 times, once needed}

test mc-5 {a figure printed twice fails} {
    with_samples {
        make_samples $out op ss_cold 20 {vline_v 0.42 0.002}
        make_run $out op ss_cold_sample_5 "vline_v = 0.42\nvline_v = 0.43\n"
        lindex [summary $out 20 op.vline_v] 0
    }
} 1

test mc-6 {a garbled value fails} {
    with_samples {
        make_samples $out kick ss_cold 20 {kick_settle_ns 400.0 20.0} post.log
        make_run $out kick ss_cold_sample_9 "iref_ua = 0.99\n" "kick_settle_ns = 4O0\n"
        lindex [summary $out 20 kick.kick_settle_ns] 0
    }
} 1

test mc-7 {no sample runs at all fails} -body {
    with_samples {
        make_run $out op ss_cold "vline_v = 0.42\n"
        lindex [summary $out 20 op.vline_v] 2
    }
} -match glob -result {error: no sample runs of op under */spec/op}

cleanupTests
