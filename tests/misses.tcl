# misses.tcl - the project's list of known misses (tests/misses.txt: "SUITE/CASE reason" lines).
# A listed case that fails is printed as a known miss and passes; a listed case that passes is
# printed so that its row is removed; an unlisted failure fails.

namespace eval misses {
    variable listed {}
    set path [file join [file dirname [file normalize [info script]]] misses.txt]
    if {[file exists $path]} {
        set f [open $path]
        foreach line [split [read $f] \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} { continue }
            dict set listed [lindex $line 0] [lrange $line 1 end]
        }
        close $f
    }
}

proc misses::judge {name problem} {
    variable listed
    if {$problem eq ""} {
        if {[dict exists $listed $name]} { puts "LISTED MISS NOW PASSES: $name (remove it from tests/misses.txt)" }
        return ok
    }
    if {[dict exists $listed $name]} {
        puts "KNOWN MISS: $name: $problem ([dict get $listed $name])"
        return ok
    }
    return $problem
}
