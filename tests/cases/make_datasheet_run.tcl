source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts runs.tcl]

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# KNOWN VALUES
# Row i of the configurations reads i + 1 + (j + 1) / 10 at corner j, and
# figure k of the benches 10 (k + 1) + (j + 1) / 10, so every cell differs
# and keeps all its digits at four significant figures.
set datasheet_corners {tt ss_cold ss_hot ff_cold ff_hot ss_fastp_cold ss_fastp_hot ff_hot_lowv ff_slowp_hot_lowv ff_slowp_cold}
set datasheet_figures {
    ac.rout_ohm ac.bw_mhz ac.peaking_db ac.z_1mhz_ohm ac.z_500_khz
    step.overshoot_up_pct step.overshoot_down_pct step.x_line_min_up_mv step.x_line_min_down_mv
    span.span_low_v span.span_high_v span.span_mv span.rout_min_ohm
    startup.t95_us startup.iref_final_ua startup.startup_residual_ua
    kick.kick_in_peak_mv kick.kick_in_settle_ns kick.kick_in_shift_mv
    kick.kick_out_peak_mv kick.kick_out_settle_ns kick.kick_out_shift_mv
    compliance.out1_compliance_v compliance.out1_headroom_v compliance.out1_ua
    model.bw_core_mhz model.bw_model_mhz model.bw_error_pct model.z_1khz_core_ohm
    model.z_1khz_model_ohm model.z_1mhz_core_ohm model.z_1mhz_model_ohm
    model.overshoot_core_pct model.overshoot_model_pct model.kick_peak_core_mv
    model.kick_peak_model_mv startup.sense_peak_v wake.wake_first_us wake.wake_us
    wake.glitch_us wake.idd_off_na wake.wake_sense_peak_v wake.wake_peak_pct wake.wake_line_peak_mv
}
set budget_values {idd_reference_ua 4.25 idd_startup_ua 0.075 idd_mirror_ua 6.5
    idd_follower_ua 7.125 idd_powerdown_ua 0.001 idd_total_ua 17.951}

proc row_value {index corner} {
    set j [lsearch -exact $::datasheet_corners $corner]
    return [format %.4g [expr {$index + 1 + ($j + 1) / 10.0}]]
}

proc figure_value {figure corner} {
    set k [lsearch -exact $::datasheet_figures $figure]
    set j [lsearch -exact $::datasheet_corners $corner]
    if {$k < 0 || $j < 0} {
        error "no known value for $figure at $corner"
    }
    return [format %.4g [expr {10.0 * ($k + 1) + ($j + 1) / 10.0}]]
}

# WAVEFORMS
# Small records of the shapes the benches write, each corner scaled a little.
proc dat_text {header rows} {
    set text " [join [lmap column $header {format %-17s $column}] " "]\n"
    foreach row $rows {
        append text "[join [lmap value $row {format %17.10e $value}] " "]\n"
    }
    return $text
}

proc settle {t edge tau} {
    return [expr {$t < $edge ? 0.0 : 1.0 - exp(-($t - $edge) / $tau)}]
}

proc waveforms {folder bench j} {
    set scale [expr {1.0 + 0.05 * $j}]
    set rows {}
    switch $bench {
        ac {
            for {set i 0} {$i <= 60} {incr i} {
                set f [expr {1e3 * 10.0 ** ($i / 10.0)}]
                lappend rows [list $f [expr {60.0 * $scale * sqrt(1.0 + ($f / 1e5) ** 2) / (1.0 + ($f / 3e7) ** 2)}]]
            }
            write_text [file join $folder zout.dat] [dat_text {frequency zout} $rows]
        }
        step {
            foreach t [times {0 1.9e-6 2e-6 2.3e-6 5.9e-6 6e-6 6.3e-6 1e-5} {200 1 200 50 1 200 50}] {
                set stim [expr {$t < 2e-6 ? 0.0 : ($t < 6e-6 ? 0.05 : 0.0)}]
                set line [expr {0.3 + 0.045 * ([settle $t 2e-6 10e-9] - [settle $t 6e-6 10e-9])}]
                lappend rows [list $t $stim $line [expr {0.25 - $line + 0.3}]]
            }
            write_text [file join $folder step.dat] [dat_text {time stim line xline} $rows]
        }
        kick {
            foreach t [times {3.9e-5 4e-5 4.05e-5 4.5e-5 4.55e-5 4.7e-5 4.75e-5 5.2e-5} {20 100 20 100 20 100 20}] {
                set ikick [expr {$t < 4e-5 ? 0.0 : ($t < 4.5e-5 ? 2e-6 : ($t < 4.7e-5 ? 0.0 : -2e-6))}]
                set deviation 0.0
                foreach edge {4e-5 4.5e-5 4.7e-5} sign {1 -1 -1} {
                    if {$t >= $edge} {
                        set age [expr {$t - $edge}]
                        set deviation [expr {$deviation + $sign * 5e-3 * $scale * $age / 10e-9 * exp(1.0 - $age / 10e-9)}]
                    }
                }
                lappend rows [list $t $ikick [expr {0.3 + $deviation}]]
            }
            write_text [file join $folder kick.dat] [dat_text {time ikick line} $rows]
        }
        span {
            for {set i 0} {$i <= 80} {incr i} {
                set stim [expr {-0.4 + 0.01 * $i}]
                set line0 [expr {0.3 + $stim}]
                set rout [expr {50.0 * $scale + 1e4 * (max(0.0, $line0 - 0.45) + max(0.0, 0.02 - $line0))}]
                lappend rows [list $stim $stim $line0 [expr {$line0 + 1e-6 * $rout}] 1e-6]
            }
            write_text [file join $folder span.dat] [dat_text {v-sweep stim line0 line1 itest} $rows]
        }
        startup {
            for {set i 0} {$i <= 60} {incr i} {
                set t [expr {1e-6 * $i}]
                lappend rows [list $t [expr {1e-6 * $scale * [settle $t 5e-6 2e-6]}]]
            }
            write_text [file join $folder startup.dat] [dat_text {time iref} $rows]
        }
    }
}

# Times from each boundary to the next in the given number of equal steps.
proc times {bounds counts} {
    set values [list [lindex $bounds 0]]
    foreach start [lrange $bounds 0 end-1] stop [lrange $bounds 1 end] count $counts {
        for {set i 1} {$i <= $count} {incr i} {
            lappend values [expr {$start + ($stop - $start) * $i / double($count)}]
        }
    }
    return $values
}

proc cells_text {bench view} {
    set text "* The cells of bench $bench\n"
    foreach cell {nb_level nb_ssf} {
        append text [expr {$view eq "extracted" ? "* $cell, extracted by Magic\n" : "* $cell\n"}]
        append text ".subckt $cell\n.ends $cell\n"
    }
    return $text
}

# RUN FOLDERS
# One folder a bench and corner, with the figures of that bench split
# between run.log and post.log as the benches print them; the model bench
# is a command bench and prints to command.log. span runs on the schematic.
proc make_bench {spec bench corners} {
    foreach corner $corners {
        set j [lsearch -exact $::datasheet_corners $corner]
        set folder [file join $spec $bench $corner]
        write_text [file join $folder cells.spice] [cells_text $bench [expr {$bench eq "span" ? "schematic" : "extracted"}]]
        set run "Note: Simulation executed from .control section\niref_ua = 1.0125\n"
        set post ""
        foreach figure $::datasheet_figures {
            lassign [split $figure .] figure_bench name
            if {$figure_bench ne $bench} continue
            set line "$name = [figure_value $figure $corner]\n"
            if {$name in {rout_ohm startup_residual_ua} || $bench in {compliance model}} {
                append run $line
            } else {
                append post $line
            }
        }
        if {$bench eq "model"} {
            write_text [file join $folder command.log] $run
            continue
        }
        write_text [file join $folder run.log] $run
        if {$post ne ""} {
            write_text [file join $folder post.log] $post
        }
        waveforms $folder $bench $j
    }
}

proc make_values {spec rows} {
    set text "row,where,value,unit,netlist\n"
    set index 0
    dict for {name info} $rows {
        set bench [lindex [split [dict get $info figure] .] 0]
        set corners [dict get $info bound]
        if {$corners eq ""} {
            set corners $::datasheet_corners
        }
        # A row at other settings, such as hs = 1, names them after its
        # corner, as signoff run does ("tt hs=1", folder tt_hs_1).
        set suffix [dict get $info suffix]
        set settings [join [lmap {name_ value_} [lrange [split $suffix _] 1 end] {string cat $name_ = $value_}] " "]
        set at [expr {$settings eq "" ? "" : " $settings"}]

        # Written from the last corner back, so no column follows the file.
        foreach corner [lreverse $corners] {
            set value [row_value $index $corner]
            set unit [dict get $info unit]
            if {[dict get $info samples] > 0} {
                set where "\"$corner$at, 3sigma of [dict get $info samples] samples\""
                append text "$name,$where,-$value,$unit,schematic\n$name,$where,$value,$unit,schematic\n"
                foreach i {1 2} {
                    write_text [file join $spec $bench $corner${suffix}_sample_$i cells.spice] [cells_text $bench extracted]
                }
            } else {
                set where [expr {$at eq "" ? $corner : "\"$corner$at\""}]
                append text "$name,$where,$value,$unit,schematic\n"
                if {$bench ne "model"} {
                    write_text [file join $spec $bench $corner$suffix cells.spice] [cells_text $bench \
                        [expr {$bench eq "span" ? "schematic" : "extracted"}]]
                }
            }
        }
        incr index
    }
    write_text [file join $spec values.csv] $text
}

# THE PAGE
# Hand-written text around every part, so the test can see it kept.
proc page_text {} {
    set text "Datasheet\n=========\n\nHand-written opening.\n\n"
    foreach part {characteristics supply mismatch window compliance impedance kick step
            startup powerdown budget model core} {
        append text "Section $part\n[string repeat - [expr {8 + [string length $part]}]]\n\n"
        append text "Text before $part.\n\n.. generated by make datasheet: $part\n\nold content\n\n"
        append text ".. end of generated part\n\nText after $part.\n\n"
    }
    return "${text}Closing line."
}

# A whole fake run under folder: run (the main configuration's run folder),
# nb_ssf and nb_level beside it, extra (budget) and doc.
proc make_datasheet_run {folder configs} {
    set run [file join $folder run]
    set spec [file join $run spec]
    make_values $spec [runs::rows $configs]
    foreach bench {ac step span startup kick wake model compliance} {
        make_bench $spec $bench $::datasheet_corners
    }
    write_text [file join $run report.json] "{\"verdict\": \"OPEN\"}\n"
    file mtime [file join $run report.json] [clock scan "2025-03-04 05:06" -format "%Y-%m-%d %H:%M" -gmt 1]

    foreach {cell area wiring} {nb_ssf 1987.3 56.75 nb_level 934.9 12.5} {
        write_text [file join $folder $cell report.json] \
            "{\"figures\": {\"$cell.area_um2\": $area, \"$cell.wiring_fF\": $wiring, \"spec.output_level\": 0.44}}\n"
    }

    set extra [file join $folder extra spec]
    set budget [file join $extra budget tt]
    write_text [file join $budget cells.spice] [cells_text budget extracted]
    write_text [file join $budget run.log] [join [lmap {name value} $::budget_values {string cat "$name = $value"}] \n]\n
    write_text [file join $extra values.csv] "row,where,value,unit,netlist\n"

    write_text [file join $folder doc datasheet.rst] [page_text]
}
