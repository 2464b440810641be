# Print the results table of a signoff run in Markdown, one column a corner.
# usage: tclsh scripts/results.tcl VALUES_CSV CONFIG_TOML...

set config_paths [lassign $argv values_path]
if {$values_path eq "" || [llength $config_paths] == 0} {
    puts stderr "usage: tclsh scripts/results.tcl VALUES_CSV CONFIG_TOML..."
    exit 2
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# CSV FIELDS, QUOTES ALLOWED
proc split_csv {line} {
    set fields {}
    set field ""
    set quoted 0
    foreach char [split $line ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "," && !$quoted} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    lappend fields $field
    return $fields
}

# ROWS OF THE CONFIGURATION FILES
# A row bound to some corners shows "tt only" or "not bound" at the others.
set rows {}
foreach path $config_paths {
    foreach block [lrange [split [regsub -all {\[\[spec\]\]} [read_file $path] "\x01"] "\x01"] 1 end] {
        set block [lindex [split $block "\x02"] 0]
        regsub {\n\[[^\n]*} $block "" block
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} {
            puts stderr "error: a \[\[spec\]\] block in $path has no name"
            exit 1
        }
        set limit {}
        if {[regexp -line {^min\s*=\s*(\S+)} $block -> min]} { lappend limit "at least $min" }
        if {[regexp -line {^max\s*=\s*(\S+)} $block -> max]} { lappend limit "at most $max" }
        set unit ""
        regexp -line {^unit\s*=\s*"([^"]*)"} $block -> unit
        # A mismatch row with no corners of its own runs at tt.
        set bound [expr {[regexp -line {^samples\s*=} $block] ? "tt" : ""}]
        if {[regexp -line {^corners\s*=\s*\[(.*)\]} $block -> list]} {
            set bound [regexp -all -inline {[a-z][a-z0-9_]*} $list]
        }
        lappend rows $name [list [join $limit ", "] $unit $bound]
    }
}
# FIGURES
set lines [split [string trim [read_file $values_path]] \n]
if {[split_csv [lindex $lines 0]] ne {row where value unit netlist}} {
    puts stderr "error: $values_path does not start with the header row,where,value,unit,netlist"
    exit 1
}
set corners {}
foreach line [lrange $lines 1 end] {
    lassign [split_csv $line] row where value unit view
    if {![string is double -strict $value]} {
        puts stderr "error: no number in: $line"
        exit 1
    }
    set corner [lindex [split $where ,] 0]
    if {![regexp {^[a-z][a-z0-9_]*$} $corner]} {
        puts stderr "error: no corner in: $line"
        exit 1
    }
    if {$corner ni $corners} {
        lappend corners $corner
    }
    dict lappend figures [list $row $corner] [format %.4g $value]
    dict set views $row $view 1
}

puts "| Row | Limit | Unit | [join $corners { | }] | View |"
puts "|---|---|---|[string repeat ---| [llength $corners]]---|"
foreach {name info} $rows {
    lassign $info limit unit bound
    set cells {}
    foreach corner $corners {
        if {[dict exists $figures [list $name $corner]]} {
            set values [lsort -real -unique [dict get $figures [list $name $corner]]]
            set low [lindex $values 0]
            set high [lindex $values end]
            lappend cells [expr {$low == $high ? $low : "$low to $high"}]
        } elseif {[llength $bound] > 0 && $corner ni $bound} {
            lappend cells [expr {$bound eq "tt" ? "tt only" : "not bound"}]
        } else {
            lappend cells "not run"
        }
    }
    set view [expr {[dict exists $views $name] ? [join [dict keys [dict get $views $name]] ", "] : "none yet"}]
    puts "| $name | $limit | $unit | [join $cells { | }] | $view |"
}
