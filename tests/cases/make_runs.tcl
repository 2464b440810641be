proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A post log of - means the run has none.
proc make_run {out bench folder run_log {post_log -}} {
    set run [file join $out spec $bench $folder]
    write_text [file join $run run.log] $run_log
    if {$post_log ne "-"} {
        write_text [file join $run post.log] $post_log
    }
}

proc make_log {out lines} {
    write_text [file join $out sim.log] [join $lines \n]\n
}

# GOOD RUN
# op prints from its deck alone, step from its deck and its post script.
set good_op_log "Note: Starting dynamic gmin stepping
vline               =  3.431878e-01 from=  4.500000e-05 to=  5.000100e-05
idd_ua = 14.769
iout_ua = 0.998028
iout_ua = 0.998028
vline_v = 0.343188
Note: Simulation executed from .control section
"
set good_step_log "iref_ua = 0.998027\nNo. of Data Rows : 5033\n"
set good_step_post "overshoot_up_pct = 3.83674\novershoot_pct = 3.83674\n"
set good_lines {
    {op tt: vline=0.34319, idd_ua=14.769, iout_ua=0.99803, vline_v=0.34319}
    {step tt: iref_ua=0.99803, overshoot_up_pct=3.8367, overshoot_pct=3.8367}
    {row supply_current, met on the schematic: 14.769 uA (at most 30) at tt}
    {Not a sign-off. Schematic of nb_ssf; runs in build/sim/spec}
}

proc make_good_runs {out} {
    make_run $out op tt $::good_op_log
    make_run $out step tt $::good_step_log $::good_step_post
    make_log $out $::good_lines
}

# MISMATCH SAMPLES
# Sample i of a corner prints each figure as offset + scale * (i - 10.5).
proc make_samples {out bench corner count figures {log run.log}} {
    make_run $out $bench $corner "iref_ua = 0.99\n" [expr {$log eq "post.log" ? "" : "-"}]
    for {set i 1} {$i <= $count} {incr i} {
        set text ""
        foreach {name offset scale} $figures {
            append text "$name = [expr {$offset + $scale * ($i - 10.5)}]\n"
        }
        if {$log eq "post.log"} {
            make_run $out $bench ${corner}_sample_$i "iref_ua = 0.99\n" $text
        } else {
            make_run $out $bench ${corner}_sample_$i "iref_ua = 0.99\n$text"
        }
    }
}
