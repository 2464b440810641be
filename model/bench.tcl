set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches measure.tcl]
source [file join $root model fit.tcl]
source [file join $root model run.tcl]

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; the model bench runs under signoff sim or signoff run"
    }
    return $::env($name)
}

proc copy_deck {name target} {
    file copy -force [file join $::root model $name] $target
}

proc magnitude {path column} {
    set table [measure::read_table $path [list frequency $column]]
    return [list [dict get $table frequency] [dict get $table $column]]
}

# Figures of one response run: bandwidth, impedance, step and kick.
proc figures {prefix} {
    lassign [magnitude ${prefix}_gain.dat gain] frequency gain
    lassign [magnitude ${prefix}_zout.dat zout] zfrequency zout
    set table [measure::read_table ${prefix}_tran.dat {time stim ikick line}]
    set time [dict get $table time]

    # step before 3.5 us, kick after
    set split [measure::crossing $time 3.5e-6 up]
    if {$split < 0} {
        fail "${prefix}_tran.dat ends before 3.5 us"
    }
    set step_time [lrange $time 0 $split-1]
    set overshoot [measure::overshoot $step_time \
        [lrange [dict get $table stim] 0 $split-1] [lrange [dict get $table line] 0 $split-1]]
    set kick_time [lrange $time $split end]
    set kick_line [lrange [dict get $table line] $split end]
    lassign [measure::kick_edges $kick_time [lrange [dict get $table ikick] $split end]] into back out
    set in_step [measure::recovery $kick_time $kick_line $into $back]
    set out_step [measure::recovery $kick_time $kick_line $out [expr {[llength $kick_time] - 1}]]

    return [dict create \
        bw [measure::bandwidth $frequency $gain] \
        z_1khz [measure::impedance_at $zfrequency $zout 1e3] \
        z_1mhz [measure::impedance_at $zfrequency $zout 1e6] \
        overshoot [expr {max([dict get $overshoot up], [dict get $overshoot down])}] \
        kick_peak [expr {max([dict get $in_step peak], [dict get $out_step peak])}]]
}

proc response {prefix dut} {
    copy_deck $dut dut.sp
    run_deck response.sp ${prefix}_response.log
    foreach name {gain zout tran} {
        file rename -force $name.dat ${prefix}_$name.dat
    }
}

set directory [need SIGNOFF_DIR]
set header [need SIGNOFF_HEADER]
set netlist [need SIGNOFF_NETLIST]
set temperature [need SIGNOFF_TEMP]
cd $directory
foreach path [list $header $netlist] name {header.spice cells.spice} {
    if {[file normalize $path] ne [file normalize $name]} {
        file copy -force $path $name
    }
}
foreach deck {core.sp response.sp} {
    copy_deck $deck $deck
}

# MODEL BUILD
if {[catch {exec openvaf [file join $root model nb_line.va] -o nb_line.osdi 2>@1} message]} {
    fail "openvaf did not compile model/nb_line.va: $message"
}
if {![file exists nb_line.osdi]} {
    fail "openvaf wrote no nb_line.osdi"
}

# CORE RESPONSES
copy_deck core_dut.sp dut.sp
run_deck core.sp core.log
if {[catch {
    set point [fit::read_point point.txt {iref lvf in line x}]
    set input [fit::read_response ac1.dat {lvf in line x}]
    set line [fit::read_response ac2.dat {lvf in line x}]
    set level [fit::read_response ac3.dat {lvf in line x}]

    # The fit runs up to half the core's bandwidth, above which parasitics
    # that the model leaves out take over.
    set gain [lmap value [dict get $input line] {fit::cabs $value}]
    set top [expr {0.5 * [measure::bandwidth [dict get $input frequency] $gain]}]

    set follower [fit::follower $input $line $top]
    set x [fit::x_node $input $line $follower $top]
    set generator [fit::shunt $level lvf $top [dict get $follower cgs]]
    set load [fit::load ac4.dat $top]

    # Currents: the follower's where pulling it out of x lifts the line by
    # 100 mV, the feedback device's where pulling it out of the line drops
    # the line by 100 mV.
    set i1q [fit::limit follower.dat 0.1]
    set i2q [fit::limit sink.dat 0.1]
} message]} {
    fail "model fit: $message"
}

set cl [expr {[dict get $follower cl] - [dict get $load c]}]
set gl [expr {[dict get $follower gl] - [dict get $load g]}]
if {$cl < 0 || $gl < 0} {
    fail "model fit: the line's own admittance is negative once the load's is taken off ([format %.4g $gl] S, [format %.4g $cl] F)"
}
if {[dict get $generator g] <= 0 || [dict get $generator c] < 0} {
    fail "model fit: the level generator's admittance is not a resistor and a capacitor ([format %.4g [dict get $generator g]] S, [format %.4g [dict get $generator c]] F)"
}
if {[dict get $follower cgs] < 0} {
    fail "model fit: the follower's gate-to-line capacitance is negative ([format %.4g [dict get $follower cgs]] F)"
}
if {[dict get $follower cxl] < 0} {
    fail "model fit: the capacitance from x to the line is negative ([format %.4g [dict get $follower cxl]] F)"
}
if {$i2q <= $i1q} {
    fail "model fit: the feedback current [format %.4g $i2q] A is not above the follower's [format %.4g $i1q] A"
}

# M1 leaves saturation a few thermal voltages above the line.
set knee [expr {4.0 * 1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19}]

set parameters [dict create \
    vlevel [dict get $point lvf] rgen [expr {1.0 / [dict get $generator g]}] cgen [dict get $generator c] \
    cgs [dict get $follower cgs] cxl [dict get $follower cxl] \
    vinq [dict get $point in] vlineq [dict get $point line] gin [dict get $follower gin] \
    g1 [dict get $follower g1] i1q $i1q vknee $knee \
    vxq [dict get $point x] gx [dict get $x gx] cx [dict get $x cx] rz [dict get $x rz] cc [dict get $x cc] \
    gm2 [dict get $follower gm2] i2q $i2q gl $gl cl $cl]
set channel [open fitted.sp w]
puts $channel "* Line model parameters fitted at $env(SIGNOFF_CORNER) by model/bench.tcl"
puts $channel ".model nb_line_fitted nb_line"
dict for {name value} $parameters {
    puts $channel "+ $name=[format %.6g $value]"
}
close $channel

# RESPONSES, CORE AND MODEL
response core core_dut.sp
response model line_dut.sp
if {[catch {
    set core [figures core]
    set model [figures model]
} message]} {
    fail "model comparison: $message"
}

# FIGURES
measure::main {
    set error [expr {100.0 * ([dict get $model bw] - [dict get $core bw]) / [dict get $core bw]}]
    measure::emit bw_error_pct $error
    measure::emit bw_core_mhz [expr {[dict get $core bw] / 1e6}]
    measure::emit bw_model_mhz [expr {[dict get $model bw] / 1e6}]
    foreach {name scale unit} {z_1khz 1.0 ohm z_1mhz 1.0 ohm overshoot 1.0 pct kick_peak 1e3 mv} {
        foreach view {core model} {
            measure::emit ${name}_${view}_$unit [expr {[dict get [set $view] $name] * $scale}]
        }
    }

    # FITTED PARAMETERS
    foreach {name scale unit} {
        gin 1e6 us g1 1e6 us gm2 1e6 us gx 1e6 us cx 1e15 ff rz 1e-3 kohm cc 1e12 pf cl 1e15 ff
        cgs 1e15 ff cxl 1e15 ff rgen 1e-3 kohm cgen 1e12 pf i1q 1e6 ua i2q 1e6 ua
    } {
        measure::emit fit_${name}_$unit [expr {[dict get $parameters $name] * $scale}]
    }
}
