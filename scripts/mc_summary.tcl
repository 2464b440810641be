if {[llength $argv] < 3} {
    puts stderr "usage: tclsh scripts/mc_summary.tcl OUT SAMPLES BENCH.FIGURE..."
    exit 2
}
set figures [lassign $argv out samples]

set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

proc fail {text} {
    puts stderr "error: $text"
    exit 1
}

# Every value printed as "name = number" in a run's logs.
proc values_of {run name} {
    set values {}
    foreach log {run.log post.log} {
        set path [file join $run $log]
        if {![file exists $path]} continue
        set handle [open $path]
        foreach line [split [read $handle] \n] {
            if {[regexp "^\\s*$name\\s*=\\s*($::number)\\s*$" $line -> value]} {
                lappend values $value
            }
        }
        close $handle
    }
    return $values
}

if {![string is integer -strict $samples] || $samples < 2} {
    fail "SAMPLES must be a whole number of at least 2, not $samples"
}

# VALUES PER CORNER
set rows {}
foreach figure $figures {
    if {![regexp {^([A-Za-z][A-Za-z0-9_]*)\.([A-Za-z][A-Za-z0-9_]*)$} $figure -> bench name]} {
        fail "$figure is not BENCH.FIGURE"
    }
    set corners [dict create]
    foreach run [glob -nocomplain -type d [file join $out spec $bench *_sample_*]] {
        if {![regexp {^(.+)_sample_([0-9]+)$} [file tail $run] -> corner]} continue
        set values [values_of $run $name]
        if {[llength $values] != 1} {
            fail "[file tail $run]: $figure printed [llength $values] times, once needed"
        }
        dict lappend corners $corner [lindex $values 0]
    }
    if {[dict size $corners] == 0} {
        fail "no sample runs of $bench under [file join $out spec $bench]"
    }

    dict for {corner values} $corners {
        set count [llength $values]
        if {$count != $samples} {
            fail "$corner: $figure has $count samples, $samples expected"
        }
        set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
        set squares 0.0
        foreach value $values {
            set squares [expr {$squares + ($value - $mean) ** 2}]
        }
        set sigma [expr {sqrt($squares / ($count - 1))}]
        lappend rows [list $corner $figure $count $mean $sigma \
            [expr {$mean - 3.0 * $sigma}] [expr {$mean + 3.0 * $sigma}]]
    }
}

# TABLE
# Sigma is the sample standard deviation, over count - 1.
puts [format "%-14s %-22s %7s %12s %12s %12s %12s" corner figure samples mean sigma \
    "mean-3sigma" "mean+3sigma"]
foreach row [lsort -index 0 $rows] {
    lassign $row corner figure count mean sigma low high
    puts [format "%-14s %-22s %7d %12.5g %12.5g %12.5g %12.5g" $corner $figure $count \
        $mean $sigma $low $high]
}
