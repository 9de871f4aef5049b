# ngcpu.tcl - prints the CPU time that the ngspice process running it has used so far, and when
# that process started, for CI's cost report (scripts/cicost.tcl). A deck calls it as its last
# control line:
#     shell tclsh $ROOT/scripts/ngcpu.tcl
# (signoff sets ROOT to the project's root; ngspice's own rusage gives wall time, not CPU time).
# It walks up from its own process to the nearest ngspice and reads that process's user and
# system time and its start from /proc (in clock ticks of 1/100 s, Linux's USER_HZ). Prints
#     ngspice CPU time: user U s, system S s, from T0 to T1
# (T0, T1 in seconds since 1970), or, where it finds no ngspice or cannot read /proc, a line
# saying that the time is unknown, which the report takes as a failure rather than a zero.

namespace eval ngcpu {}

# {comm ppid utime stime starttime} of a process, from /proc/PID/stat.
proc ngcpu::stat {pid} {
    set f [open /proc/$pid/stat]
    set line [read $f]
    close $f
    # pid (comm) state ppid ...: comm may hold spaces, so split after the last ')'
    set close [string last ")" $line]
    set comm [string range $line [expr {[string first "(" $line] + 1}] [expr {$close - 1}]]
    set rest [regexp -all -inline {\S+} [string range $line [expr {$close + 1}] end]]
    return [list $comm [lindex $rest 1] [lindex $rest 11] [lindex $rest 12] [lindex $rest 19]]
}

if {[catch {
    set pid [pid]
    set found 0
    for {set depth 0} {$depth < 6 && $pid > 1} {incr depth} {
        lassign [ngcpu::stat $pid] comm ppid utime stime start
        if {$comm eq "ngspice"} { set found 1; break }
        set pid $ppid
    }
    if {!$found} { error "no ngspice process above this one" }
    set f [open /proc/uptime]
    set uptime [lindex [read $f] 0]
    close $f
    set now [expr {[clock milliseconds] / 1000.0}]
    puts [format "ngspice CPU time: user %.2f s, system %.2f s, from %.1f to %.1f" \
              [expr {$utime / 100.0}] [expr {$stime / 100.0}] \
              [expr {$now - $uptime + $start / 100.0}] $now]
} message]} {
    puts "ngspice CPU time: unknown ($message)"
}
