proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# An ngspice run fails on its exit code or on any line that voids its results.
proc run_deck {deck log} {
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        fail "ngspice failed on $deck in [pwd]: $message; see [file join [pwd] $log]"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|unable to open|could not find} $line]} {
            fail "ngspice reports on $deck: [string trim $line]; see [file join [pwd] $log]"
        }
    }
}
