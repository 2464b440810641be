# Print the results table of a signoff run in Markdown, one column a corner.
# usage: tclsh scripts/results.tcl VALUES_CSV LIMITS_TOML

lassign $argv values_path limits_path
if {$values_path eq "" || $limits_path eq ""} {
    puts stderr "usage: tclsh scripts/results.tcl VALUES_CSV LIMITS_TOML"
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

# ROWS OF THE LIMITS FILE
set rows {}
foreach block [lrange [split [regsub -all {\[\[spec\]\]} [read_file $limits_path] "\x01"] "\x01"] 1 end] {
    if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} {
        puts stderr "error: a \[\[spec\]\] block has no name"
        exit 1
    }
    set limit {}
    if {[regexp -line {^min\s*=\s*(\S+)} $block -> min]} { lappend limit "at least $min" }
    if {[regexp -line {^max\s*=\s*(\S+)} $block -> max]} { lappend limit "at most $max" }
    regexp -line {^unit\s*=\s*"([^"]*)"} $block -> unit
    # Rows bound to typical and the fixed-seed mismatch rows run at tt alone.
    set typical [expr {[regexp -line {^corners\s*=\s*\[\s*"tt"\s*\]} $block] || [regexp -line {^samples\s*=} $block]}]
    set only [expr {$typical ? "tt only" : "not run"}]
    lappend rows $name [list [join $limit ", "] $unit $only]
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
    dict set figures $row $corner [format %.4g $value]
    dict set views $row $view 1
}

puts "| Row | Limit | Unit | [join $corners { | }] | View |"
puts "|---|---|---|[string repeat ---| [llength $corners]]---|"
foreach {name info} $rows {
    lassign $info limit unit absent
    set cells {}
    foreach corner $corners {
        if {[dict exists $figures $name $corner]} {
            lappend cells [dict get $figures $name $corner]
        } else {
            lappend cells $absent
        }
    }
    set view [expr {[dict exists $views $name] ? [join [dict keys [dict get $views $name]] ", "] : "none yet"}]
    puts "| $name | $limit | $unit | [join $cells { | }] | $view |"
}
