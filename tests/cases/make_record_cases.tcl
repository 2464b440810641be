source [file join [file dirname [info script]] case_files.tcl]
cases::from [info script]
set directory $cases::directory


# Piecewise linear value at t through the corners {t v t v ...}.
proc corner_value {corners t} {
    set previous_t [lindex $corners 0]
    set previous_v [lindex $corners 1]
    foreach {ct cv} [lrange $corners 2 end] {
        if {$t <= $ct} {
            if {$ct == $previous_t} {
                return $cv
            }
            return [expr {$previous_v + ($t - $previous_t) / ($ct - $previous_t) * ($cv - $previous_v)}]
        }
        set previous_t $ct
        set previous_v $cv
    }
    return $previous_v
}

# KICKED LINE
# Clocks as in model/record.sp, 0 to 1.2 V, 200 ns period from 1 us. The
# line steps to its peak as phase 2 rises, falls linearly to its sampled
# value by 150 ns into the cycle and holds it until 197 ns, past the fall of
# phase 2, so the value at the sampling instant is known exactly.
set rest 0.3
set start 1e-6
set period 200e-9
set peaks {0.012 -0.025 0.008 0.031 -0.030 0.005}
set samples {0.0004 -0.0002 0.0015 -0.0009 0.0003 -0.0011}

proc kicked {rest start period peaks samples {overlap_cycle -1}} {
    set phi1 [list 0 0]
    set phi2 [list 0 0]
    set line [list 0 $rest]
    set count [llength $peaks]
    for {set k 0} {$k <= $count} {incr k} {
        set t0 [expr {$start + $k * $period}]
        set phase2 105e-9
        if {$k == $overlap_cycle} {
            set phase2 90e-9
        }
        lappend phi1 [expr {$t0 + 5e-9}] 0 [expr {$t0 + 6e-9}] 1.2 [expr {$t0 + 94e-9}] 1.2 [expr {$t0 + 95e-9}] 0
        if {$k == $count} {
            break
        }
        lappend phi2 [expr {$t0 + $phase2}] 0 [expr {$t0 + $phase2 + 1e-9}] 1.2 \
            [expr {$t0 + 194e-9}] 1.2 [expr {$t0 + 195e-9}] 0
        set peak [expr {$rest + [lindex $peaks $k]}]
        set sample [expr {$rest + [lindex $samples $k]}]
        lappend line [expr {$t0 + 105e-9}] $rest [expr {$t0 + 106e-9}] $peak \
            [expr {$t0 + 150e-9}] $sample [expr {$t0 + 197e-9}] $sample [expr {$t0 + 198e-9}] $rest
    }
    set stop [expr {$start + $count * $period + 10e-9}]

    # Every corner of every waveform, so each is exact between rows. Times
    # are rounded as they are written, so that equal ones merge.
    set times {}
    foreach corners [list $phi1 $phi2 $line] {
        foreach {t v} $corners {
            lappend times [format %.10e $t]
        }
    }
    for {set i 0} {$i * 20e-9 < $stop} {incr i} {
        lappend times [format %.10e [expr {$i * 20e-9}]]
    }
    lappend times [format %.10e $stop]
    set rows {}
    foreach t [lsort -real -unique $times] {
        if {$t > $stop} {
            continue
        }
        lappend rows [list $t [corner_value $phi1 $t] [corner_value $phi2 $t] [corner_value $line $t]]
    }
    return $rows
}

set rows [kicked $rest $start $period $peaks $samples]
cases::write record_kicks.dat {time phi1 phi2 line} $rows

# BAD RECORDS

cases::write record_overlap.dat {time phi1 phi2 line} [kicked $rest $start $period $peaks $samples 3]
cases::write record_missing_column.dat {time phi1 phi2} [lmap row $rows {lrange $row 0 2}]
cases::write record_no_rest.dat {time phi1 phi2 line} [kicked $rest 0.0 $period $peaks $samples]

set garbled [lrange $rows 0 40]
cases::write record_garbled.dat {time phi1 phi2 line} $garbled
set channel [open [file join $directory record_garbled.dat] a]
puts $channel " 2.0000000000e-06  1.2000000000e+00  0.0000000000e+00  3.0O00000000e-01"
close $channel
