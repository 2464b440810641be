if {[llength $argv] < 5} {
    puts stderr "usage: tclsh scripts/check_runs.tcl OUT LOG STATUS CONFIG BENCH..."
    exit 2
}
set benches [lassign $argv out log status config]

set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
set problems {}

proc problem {text} {
    lappend ::problems $text
}

proc read_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [split $text \n]
}

# Figures printed as "name = number" in a run's logs, name to count.
proc figures {run {logs {run.log post.log}}} {
    set found [dict create]
    foreach log $logs {
        set path [file join $run $log]
        if {![file exists $path]} continue
        foreach line [read_lines $path] {
            if {[regexp "^\\s*(\[A-Za-z\]\[A-Za-z0-9_\]*)\\s*=\\s*($::number)\\s*$" $line -> name]} {
                dict incr found $name
            }
        }
    }
    return $found
}

# SIGN-OFF STATUS
# signoff sim exits 1 both for a missed row and for a failed run, so only
# other codes fail here and the results below tell the two apart.
if {$status ni {0 1}} {
    problem "signoff sim exited with $status"
}

# BENCHES WITH A POST SCRIPT OR A COMMAND
# A command bench prints into command.log, a deck into run.log.
if {[catch {read_lines $config} lines]} {
    puts stderr "error: $lines"
    exit 1
}
set posts {}
set commands {}
set bench ""
foreach line $lines {
    if {[regexp {^\s*\[} $line]} {
        set bench [expr {[regexp {^\s*\[\[bench\]\]\s*$} $line] ? "new" : ""}]
    } elseif {$bench ne "" && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
        set bench $name
    } elseif {$bench ne "" && [regexp {^\s*post\s*=} $line]} {
        lappend posts $bench
    } elseif {$bench ne "" && [regexp {^\s*command\s*=} $line]} {
        lappend commands $bench
    }
}

# RESULT LINES
# signoff sim prints one line a bench and corner, and one for the samples
# of a mismatch run. A line that is not a list of figures reports a failed
# run. A figure without a value is checked in the run folders below.
if {[catch {read_lines $log} lines]} {
    puts stderr "error: $lines"
    exit 1
}
set item_pattern "^(\[A-Za-z\]\[A-Za-z0-9_\]*)=(?:$number|$number\\.\\.$number\\(sigma $number\\)|(none))$"
foreach bench $benches {
    set declined($bench) {}
    set count 0
    foreach line $lines {
        if {![regexp {^(\S+) ([^:]+): (.*)$} $line -> name label body] || $name ne $bench} {
            continue
        }
        incr count
        foreach item [split [string map {", " \x01} $body] \x01] {
            if {![regexp $item_pattern $item -> figure none]} {
                problem "$bench $label: $body"
                break
            }
            if {$none ne "" && $figure ni $declined($bench)} {
                lappend declined($bench) $figure
            }
        }
    }
    if {$count == 0} {
        problem "$bench: signoff sim printed no result"
    }
}

# RUN FOLDERS
foreach bench $benches {
    set runs [lsort [glob -nocomplain -type d [file join $out spec $bench *]]]
    if {[llength $runs] == 0} {
        problem "$bench: no run folder under [file join $out spec $bench]"
        continue
    }
    set logs [expr {$bench in $commands ? {command.log} : {run.log post.log}}]
    foreach run $runs {
        set where "$bench [file tail $run]"
        if {![file exists [file join $run [lindex $logs 0]]]} {
            problem "$where: no [lindex $logs 0]"
            continue
        }
        set found [figures $run $logs]
        if {[dict size $found] == 0} {
            problem "$where: printed no figure"
        }
        if {$bench in $posts} {
            set post_log [file join $run post.log]
            if {![file exists $post_log]} {
                problem "$where: the post script left no post.log"
            } elseif {[dict size [figures $run post.log]] == 0} {
                problem "$where: the post script printed no figure"
            }
        }

        # signoff sim prints a figure as none when a run left it out or
        # printed it garbled. A run may leave it out only by saying why.
        foreach figure $declined($bench) {
            set assigned 0
            set reasons 0
            foreach log $logs {
                set path [file join $run $log]
                if {![file exists $path]} continue
                set text [read_lines $path]
                incr assigned [llength [lsearch -all -regexp $text "^\\s*$figure\\s*="]]
                incr reasons [llength [lsearch -all -regexp $text "^$figure not printed"]]
            }
            if {$reasons > 0} {
                incr explained($bench,$figure)
            } elseif {$assigned == 0 || ![dict exists $found $figure]
                    || $assigned != [dict get $found $figure]} {
                problem "$where: $figure has no value"
            }
        }
    }
    foreach figure $declined($bench) {
        if {![info exists explained($bench,$figure)]} {
            problem "$bench: signoff sim gives $figure no value, and no run says why"
        }
    }
}

if {[llength $problems] > 0} {
    foreach text $problems {
        puts stderr "error: $text"
    }
    puts stderr "[llength $problems] problems: not every bench ran and printed its figures"
    exit 1
}
puts "every bench ran and printed figures: [join $benches {, }]"
