# Writes the responses of the line model's small-signal network with known
# parameters, in the columns that model/core.sp writes, into
# tests/cases/model_*.

source [file join [file dirname [info script]] case_files.tcl]
cases::from [info script]
set directory $cases::directory
set pi [expr {acos(-1.0)}]

# COMPLEX ALGEBRA
proc c {re {im 0.0}} { list [expr {double($re)}] [expr {double($im)}] }
proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}
proc cneg {a} { csub [c 0] $a }
proc cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

# Complex Gaussian elimination on an augmented matrix.
proc csolve {matrix} {
    set n [llength $matrix]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {[cabs [lindex $matrix $i $k]] > [cabs [lindex $matrix $pivot $k]]} {
                set pivot $i
            }
        }
        set swap [lindex $matrix $k]
        lset matrix $k [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [cdiv [lindex $matrix $i $k] [lindex $matrix $k $k]]
            for {set j $k} {$j <= $n} {incr j} {
                lset matrix $i $j [csub [lindex $matrix $i $j] [cmul $factor [lindex $matrix $k $j]]]
            }
        }
    }
    set x [lrepeat $n [c 0]]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [csub $sum [cmul [lindex $matrix $i $j] [lindex $x $j]]]
        }
        lset x $i [cdiv $sum [lindex $matrix $i $i]]
    }
    return $x
}

# THE NETWORK
# Unknowns lvf, in, line and x. The excitation is an input step between
# lvf and in, a current into the line or a current into lvf.
proc solve_network {p f excitation} {
    set w [expr {2.0 * $::pi * $f}]
    set s [c 0 $w]
    dict with p {}
    set yg [c [expr {1.0 / $rgen}] [expr {$w * $cgen}]]
    set scgs [c 0 [expr {$w * $cgs}]]
    set scxl [c 0 [expr {$w * $cxl}]]
    set yl [c $gl [expr {$w * $cl}]]
    set branch [cdiv [c 0 [expr {$w * $cc}]] [c 1 [expr {$w * $rz * $cc}]]]
    set yx [cadd [c $gx [expr {$w * $cx}]] $branch]
    lassign [dict get {input {1 0 0} line {0 1 0} level {0 0 1}} $excitation] stim itest ilevel
    set matrix [list \
        [list $yg $scgs [cneg $scgs] [c 0] [c $ilevel]] \
        [list [c -1] [c 1] [c 0] [c 0] [c $stim]] \
        [list [c 0] [cneg [cadd [c $gin] $scgs]] [cadd [cadd [cadd [c $g1] $scgs] $scxl] $yl] [csub [c $gm2] $scxl] [c $itest]] \
        [list [c 0] [c $gin] [csub [c [expr {-$g1}]] $scxl] [cadd $yx $scxl] [c 0]]]
    return [csolve $matrix]
}

proc response_case {name p excitation} {
    set rows {}
    foreach f [cases::log_sweep 1e3 1e9 20] {
        set row [list $f]
        foreach value [solve_network $p $f $excitation] {
            lappend row {*}$value
        }
        lappend rows $row
    }
    cases::write $name {frequency lvf_re lvf_im in_re in_im line_re line_im x_re x_im} $rows
}

# A load's admittance as the current of the source that drives it at 1 V.
proc load_case {name g c} {
    set rows {}
    foreach f [cases::log_sweep 1e3 1e9 20] {
        set w [expr {2.0 * $::pi * $f}]
        lappend rows [list $f [expr {-$g}] [expr {-$w * $c}]]
    }
    cases::write $name {frequency copy_re copy_im} $rows
}

# PARAMETERS
# Close to the core at tt: a 67 MHz line with 25 kohm and 1.2 pF Rz-Cc network.
set typical [dict create \
    gin 115e-6 g1 129e-6 cgs 4e-15 cxl 0.0 gm2 77e-6 gl 6.3e-6 cl 1.08e-12 \
    gx 0.65e-6 cx 55e-15 rz 25e3 cc 1.2e-12 rgen 83e3 cgen 7.6e-12]

response_case model_input.dat $typical input
response_case model_line.dat $typical line
response_case model_level.dat $typical level
load_case model_load.dat 25e-9 1.1e-12

# The same with an Rz-Cc network a decade faster, so that the search for its
# time constant lands elsewhere.
set fast [dict merge $typical {rz 5e3 cc 0.6e-12}]
response_case model_fast_input.dat $fast input
response_case model_fast_line.dat $fast line

# The same with x and the line coupled by 3 fF, and a smaller cgs, which a
# fit without the coupling would take as negative.
set coupled [dict merge $typical {cgs 1e-15 cxl 3e-15}]
response_case model_coupled_input.dat $coupled input
response_case model_coupled_line.dat $coupled line

# The feedback device's sign swapped: positive feedback.
set swapped [dict merge $typical {gm2 -77e-6}]
response_case model_swapped_input.dat $swapped input
response_case model_swapped_line.dat $swapped line

# DC LIMITS
# The line stays within 1 mV up to 4.6 uA, then moves 50 mV per uA, so it
# has moved 100 mV at 6.58 uA. Swept out of the line (negative current,
# line falls) and out of x (positive current, line rises).
proc limit_case {name sign direction} {
    set rows {}
    for {set i 0} {$i <= 500} {incr i} {
        set current [expr {$i * 20e-9}]
        set move [expr {$current < 4.6e-6 ? 1e-3 * $current / 4.6e-6 : 1e-3 + 0.05 * ($current - 4.6e-6) / 1e-6}]
        lappend rows [list [expr {$sign * $current}] [expr {0.3 + $direction * $move}]]
    }
    cases::write $name {i-sweep line} $rows
}
limit_case model_sink.dat -1 -1
limit_case model_follower.dat 1 1

# BAD FILES
# The input response with one field spoilt, and without the x columns.
set channel [open [file join $directory model_input.dat] r]
set lines [split [string trimright [read $channel] \n] \n]
close $channel
set spoilt [lreplace $lines 20 20 [regsub {^(\s*\S+\s+)\S+} [lindex $lines 20] {\1 0.12.3e-4x}]]
set channel [open [file join $directory model_garbled.dat] w]
puts $channel [join $spoilt \n]
close $channel
set channel [open [file join $directory model_missing_column.dat] w]
foreach line $lines {
    if {[string index $line 0] eq "#"} {
        puts $channel $line
    } else {
        puts $channel [join [lrange [regexp -all -inline {\S+} $line] 0 6] " "]
    }
}
close $channel
