source [file join [file dirname [info script]] measure.tcl]

measure::main {
    set path [measure::data_path step $argv]
    set table [measure::read_table $path {time stim line}]
    set result [measure::overshoot [dict get $table time] [dict get $table stim] \
        [dict get $table line]]
    set up [dict get $result up]
    set down [dict get $result down]

    measure::emit overshoot_up_pct $up
    measure::emit overshoot_down_pct $down
    measure::emit overshoot_pct [expr {max($up, $down)}]
}
