# Print the results table of a signoff run in Markdown, one column a corner.
# usage: tclsh scripts/results.tcl VALUES_CSV CONFIG_TOML...

source [file join [file dirname [info script]] runs.tcl]

set config_paths [lassign $argv values_path]
if {$values_path eq "" || [llength $config_paths] == 0} {
    puts stderr "usage: tclsh scripts/results.tcl VALUES_CSV CONFIG_TOML..."
    exit 2
}

# values.csv labels every figure schematic, so the view is read from the
# run folders beside it.
if {[catch {
    set rows [runs::rows $config_paths]
    set figures [runs::values $values_path $rows]
    set spec [file dirname $values_path]
    set corners {}
    set views [dict create]
    dict for {key values} $figures {
        lassign $key name corner
        if {$corner ni $corners} {
            lappend corners $corner
        }
        foreach view [runs::row_view $spec $name [dict get $rows $name] $corner] {
            dict set views $name $view 1
        }
    }
} message]} {
    puts stderr "error: $message"
    exit 1
}

puts "| Row | Limit | Unit | [join $corners { | }] | View |"
puts "|---|---|---|[string repeat ---| [llength $corners]]---|"
dict for {name info} $rows {
    set bound [dict get $info bound]
    set cells {}
    foreach corner $corners {
        if {[dict exists $figures [list $name $corner]]} {
            set values [lsort -real -unique [lmap value [dict get $figures [list $name $corner]] {format %.4g $value}]]
            set low [lindex $values 0]
            set high [lindex $values end]
            lappend cells [expr {$low == $high ? $low : "$low to $high"}]
        } elseif {[llength $bound] > 0 && $corner ni $bound} {
            lappend cells [expr {$bound eq "tt" ? "tt only" : "not bound"}]
        } else {
            lappend cells "not run"
        }
    }
    set view [expr {[dict exists $views $name] ? [join [lsort -unique [dict keys [dict get $views $name]]] ", "] : "none yet"}]
    puts "| $name | [dict get $info limit] | [dict get $info unit] | [join $cells { | }] | $view |"
}
