source [file join [file dirname [info script]] measure.tcl]

measure::main {
    set path [measure::data_path kick $argv]
    set table [measure::read_table $path {time ikick line}]
    set time [dict get $table time]
    set line [dict get $table line]
    lassign [measure::kick_edges $time [dict get $table ikick]] into back out

    set in_step [measure::recovery $time $line $into $back]
    set out_step [measure::recovery $time $line $out [expr {[llength $time] - 1}]]

    foreach {prefix step edge} [list kick_in $in_step $into kick_out $out_step $out] {
        measure::emit ${prefix}_peak_mv [expr {[dict get $step peak] * 1e3}]
        measure::emit ${prefix}_settle_ns [expr {[dict get $step settle] * 1e9}]
        measure::emit ${prefix}_shift_mv [expr {([dict get $step final] - [lindex $line $edge]) * 1e3}]
    }
    measure::emit kick_peak_mv [expr {max([dict get $in_step peak], [dict get $out_step peak]) * 1e3}]
    measure::emit kick_settle_ns [expr {max([dict get $in_step settle], [dict get $out_step settle]) * 1e9}]
}
