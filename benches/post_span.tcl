source [file join [file dirname [info script]] measure.tcl]

measure::main {
    set limit 500.0
    if {[lindex $argv 0] eq "-limit"} {
        set limit [lindex $argv 1]
        if {![string is double -strict $limit] || $limit <= 0} {
            error "bad limit: $limit"
        }
        set argv [lrange $argv 2 end]
    }
    set path [measure::data_path span $argv]
    set table [measure::read_table $path {stim line0 line1 itest}]
    set result [measure::span [dict get $table line0] [dict get $table line1] \
        [dict get $table itest] $limit]

    foreach name {span_mv span_low_v span_high_v rout_min_ohm} {
        if {[dict exists $result $name]} {
            measure::emit $name [dict get $result $name]
        }
    }
    if {[dict size $result] == 1} {
        puts "no point has an output resistance between 0 and $limit ohm"
    }
}
