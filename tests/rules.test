package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set rules [file join $root layout rules.py]
set workers 8

# HELPERS

proc scratch_directory {} {
    close [file tempfile path]
    file delete $path
    file mkdir $path
    return $path
}

proc parse {output status errors} {
    set figures [dict create]
    set text {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> figure value]} {
            dict set figures $figure $value
        } elseif {$line ne ""} {
            lappend text $line
        }
    }
    return [dict create status $status figures $figures text $text errors $errors]
}

proc result {key} {
    if {![info exists ::results($key)]} {
        error "no run for $key"
    }
    return $::results($key)
}

proc figure {result name} {
    return [dict get $result figures $name]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

proc failure {result} {
    if {[dict get $result status] == 0} {
        return "exit status 0"
    }
    if {[dict size [dict get $result figures]] > 0} {
        return "figures printed: [dict get $result figures]"
    }
    if {[string trim [dict get $result errors]] eq ""} {
        return "no message on stderr"
    }
    return failed
}

# PARALLEL RUNS

# KLayout takes about 2 s to start, so the runs go in parallel, a few at a time,
# and the tests below only read their results.
proc launch {} {
    while {$::running < $::workers && [llength $::queue] > 0} {
        set ::queue [lassign $::queue key arguments]
        set error_path [file join $::scratch $key.stderr]
        set command [list klayout -b -r $::rules {*}$arguments 2> $error_path]
        if {[catch {open |$command r} channel]} {
            set ::results($key) [parse "" "not started: $channel" $channel]
            continue
        }
        fconfigure $channel -blocking 0
        set ::output($key) ""
        fileevent $channel readable [list collect $key $channel $error_path]
        incr ::running
    }
}

proc collect {key channel error_path} {
    append ::output($key) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status $message
        }
    }
    set stream [open $error_path r]
    set errors [read $stream]
    close $stream

    set ::results($key) [parse $::output($key) $status $errors]
    incr ::running -1
    launch
}

proc run_all {runs} {
    set ::queue $runs
    set ::running 0
    launch
    while {$::running > 0} {
        vwait ::running
    }
}

# CASES

set scratch [scratch_directory]
set layouts [file join $scratch cases.gds]
set generator [file join $here cases make_rule_layouts.py]

# A failed generator leaves no results, so every test below fails with it.
if {[catch {exec klayout -b -r $generator -rd out=$layouts 2>@1} message]} {
    puts "make_rule_layouts.py failed: $message"
} else {
    set stream [open [file join $scratch garbled.gds] w]
    puts $stream "not a layout"
    close $stream

    set stream [open $layouts rb]
    set head [read $stream 100]
    close $stream
    set stream [open [file join $scratch truncated.gds] wb]
    puts -nonewline $stream $head
    close $stream

    set cells {
        lub_near lub_far lub_diagonal_near lub_diagonal_far lub_left_worse
        lub_right_worse lub_well_tie lub_bare lub_ring_near lub_ring_far lub_untied
        metal1_right_nearer metal1_left_nearer metal1_close metal1_exempt
        metaln_apart metaln_close metaln_exempt wide10_apart wide10_close wide10_exempt
        topmetal2_apart topmetal2_close topmetal2_exempt empty stray
    }
    set runs {}
    foreach cell $cells {
        lappend runs $cell [list -rd gds=$layouts -rd cell=$cell]
    }
    lappend runs missing_file [list -rd gds=[file join $scratch missing.gds] -rd cell=lub_near]
    lappend runs garbled [list -rd gds=[file join $scratch garbled.gds] -rd cell=lub_near]
    lappend runs truncated [list -rd gds=[file join $scratch truncated.gds] -rd cell=lub_near]
    lappend runs missing_cell [list -rd gds=$layouts -rd cell=no_such_cell]
    lappend runs no_arguments {}
    run_all $runs
}

# LU.b

test lub-1 {tie 19 um from the far edge of N+ passes} {
    set result [result lub_near]
    list [dict get $result status] [near [figure $result lub_worst_um] 19.0 0.002] \
        [figure $result lub_violations] [figure $result violations]
} {0 ok 0 0}

test lub-2 {tie 21 um from the far edge fails though the near edge is at 19 um} {
    set result [result lub_far]
    list [dict get $result status] [near [figure $result lub_worst_um] 21.0 0.002] \
        [figure $result lub_violations] [figure $result violations]
} {1 ok 1 1}

test lub-3 {diagonal distance is Euclidean, 19.21 um passes} {
    set result [result lub_diagonal_near]
    list [dict get $result status] \
        [near [figure $result lub_worst_um] [expr {hypot(12.0, 15.0)}] 0.002]
} {0 ok}

test lub-4 {diagonal of 15 um by 15 um is 21.21 um and fails} {
    set result [result lub_diagonal_far]
    list [dict get $result status] \
        [near [figure $result lub_worst_um] [expr {hypot(15.0, 15.0)}] 0.002] \
        [figure $result lub_violations]
} {1 ok 1}

test lub-5 {worse N+ area on the left} {
    set result [result lub_left_worse]
    list [dict get $result status] [near [figure $result lub_worst_um] 19.0 0.002]
} {0 ok}

test lub-6 {worse N+ area on the right} {
    set result [result lub_right_worse]
    list [dict get $result status] [near [figure $result lub_worst_um] 18.0 0.002]
} {0 ok}

test lub-7 {P+ inside NWell is no substrate tie} {
    set result [result lub_well_tie]
    list [dict get $result status] [near [figure $result lub_worst_um] 21.0 0.002] \
        [figure $result lub_violations]
} {1 ok 1}

test lub-8 {Activ without an implant layer is N+} {
    set result [result lub_bare]
    list [dict get $result status] [near [figure $result lub_worst_um] 21.0 0.002]
} {1 ok}

test lub-9 {centre of a guard ring 19 um from the ring passes} {
    set result [result lub_ring_near]
    list [dict get $result status] [near [figure $result lub_worst_um] 19.0 0.002]
} {0 ok}

test lub-10 {centre of a guard ring 21 um from the ring fails} {
    set result [result lub_ring_far]
    list [dict get $result status] [near [figure $result lub_worst_um] 21.0 0.002] \
        [figure $result lub_violations]
} {1 ok 1}

test lub-11 {N+ with no tie fails every area and prints no distance} {
    set result [result lub_untied]
    list [dict get $result status] [dict exists $result figures lub_worst_um] \
        [figure $result lub_violations] \
        [expr {[lsearch -glob [dict get $result text] {lub_worst_um not printed*}] >= 0}]
} {1 0 2 1}

test lub-12 {no N+ prints no distance and no violation} {
    set result [result metal1_right_nearer]
    list [dict exists $result figures lub_worst_um] [figure $result lub_violations] \
        [expr {[lsearch -glob [dict get $result text] {lub_worst_um not printed*}] >= 0}]
} {0 0 1}

# METAL1

test metal1-1 {nearer neighbour of a wide line on the right} {
    set result [result metal1_right_nearer]
    list [dict get $result status] [figure $result metal1_wide_space_min_um] \
        [figure $result metal1_wide_violations]
} {0 0.23 0}

test metal1-2 {nearer neighbour of a wide line on the left} {
    set result [result metal1_left_nearer]
    list [dict get $result status] [figure $result metal1_wide_space_min_um] \
        [figure $result metal1_wide_violations]
} {0 0.24 0}

test metal1-3 {0.21 um beside a wide line fails} {
    set result [result metal1_close]
    list [dict get $result status] [figure $result metal1_wide_space_min_um] \
        [figure $result metal1_wide_violations] [figure $result violations]
} {1 0.21 1 1}

test metal1-4 {lines of 0.3 um and runs of 1 um are not checked} {
    set result [result metal1_exempt]
    list [dict get $result status] [dict exists $result figures metal1_wide_space_min_um] \
        [figure $result metal1_wide_violations]
} {0 0 0}

# METAL2 TO METAL5

test metaln-1 {every layer reads its own space} {
    set result [result metaln_apart]
    list [dict get $result status] [lmap layer {metal2 metal3 metal4 metal5} {
        figure $result ${layer}_wide_space_min_um
    }]
} {0 {0.25 0.26 0.27 0.28}}

test metaln-2 {0.23 um on Metal3 fails Metal3 alone} {
    set result [result metaln_close]
    list [dict get $result status] [figure $result metal3_wide_space_min_um] \
        [lmap layer {metal2 metal3 metal4 metal5} {figure $result ${layer}_wide_violations}]
} {1 0.23 {0 1 0 0}}

test metaln-3 {lines of 0.39 um and runs of 1 um are not checked} {
    set result [result metaln_exempt]
    list [dict get $result status] [dict exists $result figures metal2_wide_space_min_um] \
        [figure $result metal2_wide_violations]
} {0 0 0}

test wide10-1 {0.62 um beside a 12 um line passes} {
    set result [result wide10_apart]
    list [dict get $result status] [figure $result metal2_wide10_space_min_um] \
        [figure $result metal2_wide10_violations]
} {0 0.62 0}

test wide10-2 {0.58 um beside a 12 um line fails the 10 um class alone} {
    set result [result wide10_close]
    list [dict get $result status] [figure $result metal5_wide10_space_min_um] \
        [figure $result metal5_wide10_violations] [figure $result metal5_wide_violations]
} {1 0.58 1 0}

test wide10-3 {a line of 10 um and a run of 9.5 um keep the 0.24 um rule} {
    set result [result wide10_exempt]
    list [dict get $result status] \
        [figure $result metal3_wide_space_min_um] [figure $result metal4_wide_space_min_um] \
        [dict exists $result figures metal3_wide10_space_min_um] \
        [dict exists $result figures metal4_wide10_space_min_um] [figure $result violations]
} {0 0.58 0.58 0 0 0}

# TOPMETAL2

test topmetal2-1 {5.2 um beside a 6 um line over 60 um passes} {
    set result [result topmetal2_apart]
    list [dict get $result status] [figure $result topmetal2_wide_space_min_um] \
        [figure $result topmetal2_wide_violations]
} {0 5.2 0}

test topmetal2-2 {4.8 um beside a 6 um line over 60 um fails} {
    set result [result topmetal2_close]
    list [dict get $result status] [figure $result topmetal2_wide_space_min_um] \
        [figure $result topmetal2_wide_violations]
} {1 4.8 1}

test topmetal2-3 {a line of 5 um and a run of 45 um are not checked} {
    set result [result topmetal2_exempt]
    list [dict get $result status] [dict exists $result figures topmetal2_wide_space_min_um] \
        [figure $result topmetal2_wide_violations]
} {0 0 0}

# EVERY RULE

test every-1 {every rule prints its violation count} {
    set result [result metal1_right_nearer]
    lsort [lsearch -all -inline -glob [dict keys [dict get $result figures]] *violations]
} [lsort {
    lub_violations violations
    metal1_wide_violations metal1_wide10_violations metal2_wide_violations
    metal2_wide10_violations metal3_wide_violations metal3_wide10_violations
    metal4_wide_violations metal4_wide10_violations metal5_wide_violations
    metal5_wide10_violations topmetal2_wide_violations
}]

# BAD INPUT

test input-1 {missing file} {
    failure [result missing_file]
} failed

test input-2 {garbled file} {
    failure [result garbled]
} failed

test input-3 {truncated GDS} {
    failure [result truncated]
} failed

test input-4 {missing top cell} {
    failure [result missing_cell]
} failed

test input-5 {empty cell} {
    failure [result empty]
} failed

test input-6 {shapes only on layers that no rule reads} {
    failure [result stray]
} failed

test input-7 {no arguments} {
    failure [result no_arguments]
} failed

file delete -force $scratch
cleanupTests
