source [file join [file dirname [info script]] measure.tcl]

measure::main {
    set path [measure::data_path step $argv]
    set table [measure::read_table $path {time stim line xline}]
    set time [dict get $table time]
    set stim [dict get $table stim]
    set overshoot [measure::overshoot $time $stim [dict get $table line]]
    set least [measure::least_per_step $time $stim [dict get $table xline]]

    set up [dict get $overshoot up]
    set down [dict get $overshoot down]
    measure::emit overshoot_up_pct $up
    measure::emit overshoot_down_pct $down
    measure::emit overshoot_pct [expr {max($up, $down)}]

    # HEADROOM OF THE FOLLOWER
    set up [expr {[dict get $least up] * 1e3}]
    set down [expr {[dict get $least down] * 1e3}]
    measure::emit x_line_min_up_mv $up
    measure::emit x_line_min_down_mv $down
    measure::emit x_line_min_mv [expr {min($up, $down)}]
}
