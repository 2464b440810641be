set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output

    if {![regexp -line {^[^:]+:\tTotal\t\d+\tPassed\t(\d+)\tSkipped\t\d+\tFailed\t(\d+)$} \
            $output -> file_passed file_failed]} {
        puts "$name: no summary, counted as one failure"
        incr failed
        continue
    }
    incr passed $file_passed
    incr failed $file_failed

    # A file that dies after its summary still counts against the run.
    if {$status} {
        puts "$name: exited abnormally, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
