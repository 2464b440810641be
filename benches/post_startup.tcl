source [file join [file dirname [info script]] measure.tcl]

measure::main {
    set path [measure::data_path startup $argv]
    set table [measure::read_table $path {time iref}]
    set time [dict get $table time]
    set iref [dict get $table iref]
    set final [expr {[lindex $iref end] * 1e6}]

    measure::emit iref_final_ua $final

    # Compare in uA with a little slack so 0.5 and 2 themselves are inside.
    if {$final < 0.5 * (1 - 1e-9) || $final > 2.0 * (1 + 1e-9)} {
        puts "t95 not printed: final reference copy [format %.3g $final] uA lies outside 0.5-2 uA"
    } else {
        measure::emit t95_us [expr {[measure::t95 $time $iref] * 1e6}]
    }
}
