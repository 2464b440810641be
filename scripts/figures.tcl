# Print every figure of a signoff sim run, tagged with the view it came from.
# usage: tclsh scripts/figures.tcl OUT CONFIG ?VIEW?

lassign $argv out config forced_view
if {$out eq "" || $config eq "" || [llength $argv] > 3
        || $forced_view ni {"" schematic extracted model}} {
    puts stderr "usage: tclsh scripts/figures.tcl OUT CONFIG ?schematic|extracted|model?"
    exit 2
}

# VIEW OF THE CORE
# The core is extracted once the configuration gives it parasitics.
set handle [open $config]
set text [read $handle]
close $handle
set core_view [expr {[regexp -line {^\s*parasitics\s*=} $text] ? "extracted" : "schematic"}]
if {$forced_view ne ""} {
    set core_view $forced_view
}

set runs [lsort [glob -nocomplain -type d [file join $out spec * *]]]
if {[llength $runs] == 0} {
    puts stderr "error: no runs under $out/spec"
    exit 1
}

set count 0
foreach run $runs {
    set corner [file tail $run]
    set bench [file tail [file dirname $run]]
    foreach log {run.log post.log command.log} {
        set path [file join $run $log]
        if {![file exists $path]} continue
        set handle [open $path]
        foreach line [split [read $handle] \n] {
            if {[regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                    && [string is double -strict $value]} {
                # The model bench prints the core's figures beside the model's.
                set view $core_view
                if {$bench eq "model" && ![regexp {(^|_)core(_|$)} $name]} {
                    set view model
                }
                puts [format "%-10s %-28s %-24s %s" $view $corner $bench.$name $value]
                incr count
            }
        }
        close $handle
    }
}
if {$count == 0} {
    puts stderr "error: no figure was printed under $out/spec"
    exit 1
}
