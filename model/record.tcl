set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root model cycles.tcl]
source [file join $root model fit.tcl]
source [file join $root model run.tcl]

set usage "usage: tclsh model/record.tcl OUT \[--fit FIT\]"
set corners {tt ss_cold}
set length [dict create model 300 core 10]
set compared 10
set drift_cycles 20
set seed 1
set input_low 0.15
set input_high 0.45   ;# an NMOS switch passes up to about 0.45 V at ss_cold

# A fitted operating point that the record's own rest misses by more than
# this means the circuit came up in another state.
set rest_tolerance 2e-3

# The decks find benches/ and model/ through sourcepath, and the kit's
# compact models through its OSDI files.
proc write_spiceinit {directory} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set channel [open [file join $directory .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    puts $channel "set norefvalue"
    foreach name {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $osdi $name.osdi]
        if {![file exists $path]} {
            close $channel
            fail "$path: file not found"
        }
        puts $channel "osdi '$path'"
    }
    puts $channel "setcs sourcepath = ( \$sourcepath '$::root' )"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    close $channel
}

# ARGUMENTS
if {[llength $argv] == 1} {
    set out [file normalize [lindex $argv 0]]
    set fit [file join $out fit]
    set refit 1
} elseif {[llength $argv] == 3 && [lindex $argv 1] eq "--fit"} {
    set out [file normalize [lindex $argv 0]]
    set fit [file normalize [lindex $argv 2]]
    set refit 0
} else {
    fail $usage
}
cd $root

# MODEL FIT
if {$refit} {
    file delete -force $fit
    file mkdir [file dirname $fit]
    if {[catch {exec signoff sim signoff/nipper_bias.toml model --corner [join $corners ,] \
            --samples 0 -j 2 --out $fit >@ stdout 2>@ stderr} message]} {
        fail "model fit: $message"
    }
}

# RECORDS
set figures [dict create]
foreach corner $corners {
    set fitted [file join $fit spec model $corner]
    foreach name {header.spice cells.spice fitted.sp nb_line.osdi} {
        if {![file exists [file join $fitted $name]]} {
            fail "[file join $fitted $name]: file not found; the model fit at $corner did not finish"
        }
    }
    if {[catch {dict get [fit::read_point [file join $fitted point.txt] line] line} operating_line]} {
        fail $operating_line
    }

    foreach view {model core} dut {line_dut.sp core_dut.sp} {
        set directory [file join $out $corner $view]
        file delete -force $directory
        file mkdir $directory
        foreach name {header.spice cells.spice fitted.sp nb_line.osdi} {
            file copy [file join $fitted $name] $directory
        }
        file copy [file join $root model $dut] [file join $directory dut.sp]
        file copy [file join $root model record.sp] $directory
        write_spiceinit $directory
        cycles::write_pattern [file join $directory pattern.sp] $seed \
            [dict get $length $view] $input_low $input_high

        set started [clock seconds]
        cd $directory
        run_deck record.sp record.log
        cd $root
        puts "$corner $view: [dict get $length $view] cycles in [expr {[clock seconds] - $started}] s"

        if {[catch {cycles::read_record [file join $directory record.dat]} result]} {
            fail "$corner $view record: $result"
        }
        set cycle_count [llength [dict get $result samples]]
        if {$cycle_count != [dict get $length $view]} {
            fail "$corner $view record holds $cycle_count cycles, [dict get $length $view] were run"
        }
        set offset [expr {[dict get $result rest] - $operating_line}]
        if {abs($offset) > $rest_tolerance} {
            fail "$corner $view: the line rests at [format %.4f [dict get $result rest]] V,\
                [format %.1f [expr {$offset * 1e3}]] mV from the fitted operating point"
        }
        dict set figures $corner $view $result
    }
}

# FIGURES
measure::main {
    foreach corner $corners {
        set model [dict get $figures $corner model]
        set core [dict get $figures $corner core]
        set difference [cycles::compare $core $model $compared]
        set first [expr {$compared - 1}]
        set values [list \
            rest_v [dict get $model rest] \
            settle_mv [expr {1e3 * [cycles::worst [dict get $model samples]]}] \
            peak_mv [expr {1e3 * [cycles::worst [dict get $model peaks]]}] \
            drift_mv [expr {1e3 * [cycles::drift [dict get $model means] $drift_cycles]}] \
            first_settle_core_mv [expr {1e3 * [cycles::worst [lrange [dict get $core samples] 0 $first]]}] \
            first_settle_model_mv [expr {1e3 * [cycles::worst [lrange [dict get $model samples] 0 $first]]}] \
            first_peak_core_mv [expr {1e3 * [cycles::worst [lrange [dict get $core peaks] 0 $first]]}] \
            first_peak_model_mv [expr {1e3 * [cycles::worst [lrange [dict get $model peaks] 0 $first]]}] \
            sample_difference_mv [expr {1e3 * [dict get $difference samples]}] \
            peak_difference_mv [expr {1e3 * [dict get $difference peaks]}]]
        foreach {name value} $values {
            measure::emit $corner.$name $value
        }
    }
}
