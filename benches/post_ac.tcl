source [file join [file dirname [info script]] measure.tcl]

measure::main {
    lassign [measure::data_paths {ac zout} $argv] ac_path zout_path
    set table [measure::read_table $ac_path {frequency gain gate}]
    set frequency [dict get $table frequency]
    set gain [dict get $table gain]
    set corner [measure::bandwidth $frequency $gain]
    set peaking [measure::peaking $gain]
    set shelf [measure::shelf $frequency [dict get $table gate] $corner]

    set level 500
    set table [measure::read_table $zout_path {frequency zout}]
    set frequency [dict get $table frequency]
    set impedance [dict get $table zout]
    set z_1mhz [measure::impedance_at $frequency $impedance 1e6]
    set rise [measure::rise_frequency $frequency $impedance $level]

    measure::emit bw_mhz [expr {$corner / 1e6}]
    measure::emit peaking_db $peaking
    measure::emit shelf_db $shelf

    # LINE IMPEDANCE
    measure::emit z_1mhz_ohm $z_1mhz
    if {$rise ne ""} {
        measure::emit z_500_khz [expr {$rise / 1e3}]
    } elseif {[lindex $impedance 0] >= $level} {
        puts "z_500_khz not printed: the impedance is [format %.4g [lindex $impedance 0]] ohm at [format %.4g [lindex $frequency 0]] Hz, already above $level ohm at the start of the sweep"
    } else {
        puts "z_500_khz not printed: the impedance stays below $level ohm up to [format %.4g [lindex $frequency end]] Hz"
    }
}
