# Runs every tests/*.test file, each in its own tclsh; exits 1 if any test failed or a file
# could not run.
set here [file dirname [file normalize [info script]]]
set bad 0
foreach file [lsort [glob -nocomplain [file join $here *.test]]] {
    puts "== [file tail $file]"
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {$status || ![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failed]} {
        puts "[file tail $file] did not run to its end"
        set bad 1
        continue
    }
    if {$failed > 0 || $skipped > 0 || $total == 0} { set bad 1 }
}
exit $bad
