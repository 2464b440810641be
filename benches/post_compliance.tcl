source [file join [file dirname [info script]] measure.tcl]

measure::main {
    set path [measure::data_path compliance $argv]
    set table [measure::read_table $path {vout1 iout1 vdiode vdd_pin}]
    set voltage [dict get $table vout1]
    set result [measure::compliance $voltage [dict get $table iout1] [dict get $table vdiode]]
    set compliance [dict get $result compliance]
    set supply [measure::value_at $voltage [dict get $table vdd_pin] $compliance]

    measure::emit out1_compliance_v $compliance
    measure::emit out1_headroom_v [expr {$supply - $compliance}]
    measure::emit out1_ua [expr {[dict get $result current] * 1e6}]
}
