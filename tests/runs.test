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

# Run the check on a scratch run folder; returns the exit status and the
# error lines.
proc check {out {status 0} {benches {op step}} {log ""}} {
    if {$log eq ""} {
        set log [file join $out sim.log]
    }
    set script [file join $::root scripts check_runs.tcl]
    set config [file join $::here cases runs.toml]
    set code [catch {exec [info nameofexecutable] $script $out $log $status $config {*}$benches \
        2>@1} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return -options $options $output
    }
    regsub {\n?child process exited abnormally$} $output "" output
    set errors [lsearch -all -inline [split $output \n] {error: *}]
    return [list [expr {$code ? 1 : 0}] $errors]
}

proc with_runs {body} {
    set out [scratch_directory]
    try {
        make_good_runs $out
        uplevel 1 [list set out $out]
        uplevel 1 $body
    } finally {
        file delete -force $out
    }
}

# RUN CHECK

test runs-1 {good run passes} {
    with_runs {check $out}
} {0 {}}

test runs-2 {missed row, exit status 1, passes} {
    with_runs {
        make_log $out [linsert $good_lines 2 \
            {row main_typical, missed on the schematic: 0.59 uA (at least 0.9, at most 1.1) at ss_cold}]
        check $out 1
    }
} {0 {}}

test runs-3 {bench missing from the folders and the log fails} -body {
    with_runs {
        file delete -force [file join $out spec step]
        make_log $out [lsearch -all -inline -not $good_lines {step *}]
        check $out
    }
} -match glob -result {1 {{error: step: signoff sim printed no result} {error: step: no run folder under */spec/step}}}

test runs-4 {ngspice error in a run fails though its log holds figures} {
    with_runs {
        make_log $out [lreplace $good_lines 0 0 \
            {op tt: ngspice: bogus: no such command available in ngspice; see build/sim/spec/op/tt/run.log}]
        lindex [check $out 1] 0
    }
} 1

test runs-5 {failed post script fails} -body {
    with_runs {
        make_run $out step tt $good_step_log "post_step.tcl: no falling edge in stimulus\n"
        make_log $out [lreplace $good_lines 1 1 \
            {step tt: the post of bench step exited with 1: post_step.tcl: no falling edge; see build/sim/spec/step/tt/post.log}]
        check $out 1
    }
} -match glob -result {1 {{error: step tt: the post of bench step exited with 1: *} {error: step tt: the post script printed no figure}}}

test runs-6 {post script that exits cleanly and prints nothing fails} {
    with_runs {
        make_run $out step tt $good_step_log ""
        make_log $out [lreplace $good_lines 1 1 {step tt: iref_ua=0.99803}]
        check $out
    }
} {1 {{error: step tt: the post script printed no figure}}}

test runs-7 {bench that printed no figure fails} {
    with_runs {
        make_run $out op tt "Note: Simulation executed from .control section\n"
        make_log $out [lreplace $good_lines 0 0 {op tt: no line 'name = number' was printed}]
        check $out 1
    }
} {1 {{error: op tt: no line 'name = number' was printed} {error: op tt: printed no figure}}}

test runs-8 {run folder without run.log fails} {
    with_runs {
        file delete [file join $out spec op tt run.log]
        check $out
    }
} {1 {{error: op tt: no run.log}}}

test runs-9 {exit status other than 0 or 1 fails} {
    with_runs {check $out 2}
} {1 {{error: signoff sim exited with 2}}}

test runs-10 {missing log fails} {
    with_runs {lindex [check $out 0 {op step} [file join $out nothing.log]] 0}
} 1

test runs-11 {mismatch samples pass, a failed sample does not} {
    with_runs {
        foreach i {1 2} {
            make_run $out op tt_sample_$i $good_op_log
        }
        set lines [linsert $good_lines 1 \
            {op tt mismatch: idd_ua=14.1..15.2(sigma 0.4), vline_v=0.3411..0.3452(sigma 0.0016)}]
        make_log $out $lines
        set good [check $out 1]
        make_log $out [linsert $good_lines 1 \
            {op tt mismatch: 1 of 2 runs failed: ngspice: timestep too small; see build/sim/spec/op/tt_sample_2/run.log}]
        list $good [lindex [check $out 1] 0]
    }
} {{0 {}} 1}

test runs-12 {figure left out with its reason passes} {
    with_runs {
        make_run $out step tt $good_step_log "${good_step_post}z_500_khz = 121.2\n"
        make_run $out step tt_sample_1 $good_step_log "${good_step_post}z_500_khz = 118.7\n"
        make_run $out step tt_sample_2 $good_step_log \
            "overshoot_up_pct = 3.8\nz_500_khz not printed: the impedance stays below 500 ohm up to 1e+09 Hz\n"
        make_log $out [linsert $good_lines 2 {step tt mismatch: overshoot_up_pct=3.8..3.9(sigma 0.05), z_500_khz=none}]
        check $out 1
    }
} {0 {}}

test runs-13 {figure left out without a reason fails} {
    with_runs {
        make_run $out step tt_sample_1 $good_step_log "overshoot_up_pct = 3.8\n"
        make_log $out [linsert $good_lines 2 {step tt mismatch: overshoot_up_pct=3.8..3.9(sigma 0.05), overshoot_pct=none}]
        check $out 1
    }
} {1 {{error: step tt_sample_1: overshoot_pct has no value} {error: step: signoff sim gives overshoot_pct no value, and no run says why}}}

test runs-14 {garbled figure beside a good one fails} {
    with_runs {
        make_run $out step tt $good_step_log "overshoot_pct = fast\n$good_step_post"
        make_log $out [lreplace $good_lines 1 1 {step tt: iref_ua=0.99803, overshoot_pct=none}]
        lindex [check $out 1] 0
    }
} 1

# COMMAND BENCH
# The model bench is a command, which prints into command.log.
proc make_command_run {out text} {
    set run [file join $out spec model tt]
    write_text [file join $run command.log] $text
}

test runs-15 {command bench printing into command.log passes} {
    with_runs {
        make_command_run $out "bw_error_pct = -2.96\nbw_core_mhz = 67.6\n"
        make_log $out [linsert $good_lines 2 {model tt: bw_error_pct=-2.96, bw_core_mhz=67.6}]
        check $out 0 {op step model}
    }
} {0 {}}

test runs-16 {command bench without command.log fails} {
    with_runs {
        make_run $out model tt "bw_error_pct = -2.96\n"
        make_log $out [linsert $good_lines 2 {model tt: bw_error_pct=-2.96}]
        check $out 0 {op step model}
    }
} {1 {{error: model tt: no command.log}}}

test runs-17 {command bench that printed no figure fails} {
    with_runs {
        make_command_run $out "error: model fit: no time constant gives x a positive capacitance\n"
        make_log $out [linsert $good_lines 2 {model tt: error: model fit failed}]
        lindex [check $out 1 {op step model}] 0
    }
} 1

cleanupTests
