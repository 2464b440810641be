source [file join [file dirname [info script]] measure.tcl]

measure::main {
    set path [measure::data_path ac $argv]
    set table [measure::read_table $path {frequency gain gate}]
    set frequency [dict get $table frequency]
    set gain [dict get $table gain]
    set corner [measure::bandwidth $frequency $gain]
    set peaking [measure::peaking $gain]
    set shelf [measure::shelf $frequency [dict get $table gate] $corner]

    measure::emit bw_mhz [expr {$corner / 1e6}]
    measure::emit peaking_db $peaking
    measure::emit shelf_db $shelf
}
