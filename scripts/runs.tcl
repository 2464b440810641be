namespace eval runs {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

proc runs::read_text {path} {
    if {![file isfile $path]} {
        error "$path: file not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc runs::is_number {text} {
    variable number
    return [expr {[regexp $number $text] && ![catch {expr {double($text)}}]}]
}

# CSV FIELDS, QUOTES ALLOWED
proc runs::split_csv {line} {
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

# CONFIGURATION FILES
# The subset of TOML that the configurations use: tables, arrays of tables,
# and keys holding a string, a number, a boolean or a one-line array.
proc runs::strip_comment {line} {
    set quoted 0
    set index 0
    foreach char [split $line ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "#" && !$quoted} {
            return [string range $line 0 [expr {$index - 1}]]
        }
        incr index
    }
    return $line
}

proc runs::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {[string index $text 0] eq "\["} {
        if {[string index $text end] ne "\]"} {
            error "$where: an array must close on its own line"
        }
        set items {}
        foreach item [split_csv [string range $text 1 end-1]] {
            if {[string trim $item] ne ""} {
                lappend items [toml_value $item $where]
            }
        }
        return $items
    }
    return $text
}

# Every [[kind]] table of the files, in order, as a dict of its keys.
proc runs::toml_tables {paths kind} {
    set tables {}
    foreach path $paths {
        set inside 0
        set line_number 0
        foreach line [split [read_text $path] \n] {
            incr line_number
            set line [string trim [strip_comment $line]]
            if {$line eq ""} continue
            if {[regexp {^\[(\[?)\s*([A-Za-z0-9_.]+)\s*(\]?)\]$} $line -> open name close]} {
                if {$inside} {
                    lappend tables $table
                }
                set inside [expr {$open eq "\[" && $close eq "\]" && $name eq $kind}]
                set table [dict create]
                continue
            }
            if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.*)$} $line -> key value]} {
                error "$path:$line_number: not a key and value: $line"
            }
            if {$inside} {
                dict set table $key [toml_value $value "$path:$line_number"]
            }
        }
        if {$inside} {
            lappend tables $table
        }
    }
    return $tables
}

proc runs::corners {paths} {
    set names [lmap table [toml_tables $paths corner] {dict get $table name}]
    if {[llength $names] == 0} {
        error "no \[\[corner\]\] in [join $paths {, }]"
    }
    return $names
}

# Rows of the configurations, each with its limit in words, its unit, the
# figure it judges and the corners it binds at (empty for every corner).
proc runs::rows {paths} {
    set rows {}
    foreach table [toml_tables $paths spec] {
        foreach key {name figure} {
            if {![dict exists $table $key]} {
                error "a \[\[spec\]\] table in [join $paths {, }] has no $key"
            }
        }
        set limit {}
        if {[dict exists $table min]} { lappend limit "at least [dict get $table min]" }
        if {[dict exists $table max]} { lappend limit "at most [dict get $table max]" }
        set limit [join $limit ", "]
        if {[dict exists $table stretch] && [dict get $table stretch] eq "true"} {
            append limit " (stretch)"
        }

        # A mismatch row with no corners of its own runs at tt.
        set samples [expr {[dict exists $table samples] ? [dict get $table samples] : 0}]
        set bound [expr {$samples > 0 ? "tt" : ""}]
        if {[dict exists $table corners]} {
            set bound [dict get $table corners]
        }
        set unit [expr {[dict exists $table unit] ? [dict get $table unit] : ""}]

        # Settings of a row run at other deck parameters, as in its run
        # folders' names: at = {hs = 1} gives _hs_1.
        set suffix ""
        if {[dict exists $table at]} {
            set at [dict get $table at]
            if {![regexp {^\{(.*)\}$} $at -> pairs]} {
                error "row [dict get $table name]: at is not an inline table: $at"
            }
            foreach pair [split $pairs ,] {
                if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $pair -> name value]} {
                    error "row [dict get $table name]: no name and number in at: $at"
                }
                append suffix _${name}_$value
            }
        }
        dict set rows [dict get $table name] [dict create limit $limit unit $unit \
            figure [dict get $table figure] bound $bound samples $samples suffix $suffix]
    }
    return $rows
}

# FIGURES OF A RUN
# values.csv of signoff run or signoff sim, as a dict from row and corner to
# the values printed there (two for a 3-sigma range).
proc runs::values {path rows} {
    set lines [split [string trim [read_text $path]] \n]
    if {[split_csv [lindex $lines 0]] ne {row where value unit netlist}} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set figures [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [split_csv $line]
        if {[llength $fields] != 5} {
            error "$path:$line_number: [llength $fields] fields, 5 expected: $line"
        }
        lassign $fields row where value unit
        if {![is_number $value]} {
            error "$path:$line_number: no number in: $line"
        }
        if {![regexp {^([a-z][a-z0-9_]*)(?: [a-z_][a-z0-9_]*=[-+0-9.eE]+)*(?:, 3sigma of ([0-9]+) samples)?$} \
                $where -> corner]} {
            error "$path:$line_number: no corner in: $line"
        }
        if {![dict exists $rows $row]} {
            error "$path:$line_number: row $row is in no configuration"
        }
        if {$unit ne [dict get $rows $row unit]} {
            error "$path:$line_number: row $row in $unit, the configuration says [dict get $rows $row unit]"
        }
        dict lappend figures [list $row $corner] $value
    }
    return $figures
}

# Figures printed as "name = number" in a run folder's logs, for the names
# asked. A line that gives one of them anything but a number is an error,
# and so are two different values. A figure left out with its reason
# ("name not printed: reason") comes back under notes.
proc runs::figures {folder names} {
    set logs [lmap log {run.log post.log command.log} {
        set path [file join $folder $log]
        if {![file isfile $path]} continue
        set path
    }]
    if {[llength $logs] == 0} {
        error "$folder: no run.log, post.log or command.log"
    }
    set values [dict create]
    set notes [dict create]
    foreach path $logs {
        set line_number 0
        foreach line [split [read_text $path] \n] {
            incr line_number
            if {[regexp {^\s*([A-Za-z][A-Za-z0-9_]*) not printed: (.*)$} $line -> name reason]
                    && $name in $names} {
                dict set notes $name $reason
                continue
            }
            if {![regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s*=(.*)$} $line -> name value]
                    || $name ni $names} {
                continue
            }
            set value [string trim $value]
            if {![is_number $value]} {
                error "$path:$line_number: $name is not a number: [string trim $line]"
            }
            if {[dict exists $values $name] && [dict get $values $name] != $value} {
                error "$path:$line_number: $name printed as [dict get $values $name] and as $value"
            }
            dict set values $name $value
        }
    }
    return [dict create values $values notes $notes]
}

# VIEW OF A RUN
# signoff marks each cell that it extracted in the run's cells.spice; a run
# with --schematic extracts none. The model bench's own figures are the
# model's.
proc runs::view {folder} {
    set path [file join $folder cells.spice]
    if {![file isfile $path]} {
        error "$path: file not found, so the view of the run is unknown"
    }
    if {[regexp -line {^\*\s+\S+, extracted\M} [read_text $path]]} {
        return extracted
    }
    return schematic
}

# Run folders behind a row's figure at one corner: the nominal run, or the
# samples of a mismatch row.
proc runs::folders {spec bench corner samples {suffix ""}} {
    # signoff run names a folder hs_1, signoff sim hs_1.0
    set names [lsort -unique [list $corner$suffix $corner[regsub -all {(_[A-Za-z0-9]+_[-+0-9]+)(?=_|$)} $suffix {\1.0}]]]
    set folders {}
    foreach name $names {
        if {$samples > 0} {
            lappend folders {*}[glob -nocomplain -type d [file join $spec $bench ${name}_sample_*]]
        } else {
            lappend folders {*}[glob -nocomplain -type d [file join $spec $bench $name]]
        }
    }
    if {[llength $folders] == 0} {
        error "no run folder of bench $bench at $corner under $spec"
    }
    return [lsort $folders]
}

proc runs::row_view {spec row info corner} {
    set bench [lindex [split [dict get $info figure] .] 0]
    if {$bench eq "model"} {
        return model
    }
    set views {}
    foreach folder [folders $spec $bench $corner [dict get $info samples] [dict get $info suffix]] {
        lappend views [view $folder]
    }
    return [lsort -unique $views]
}
