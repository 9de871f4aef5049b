# Tests of scripts/kfit.tcl. Run: tclsh tests/kfit.test (from anywhere); exits 1 on a failure.
# Inputs in tests/cases/kfit/: synthetic tables with a known answer (synthetic_*.txt, written by
# the formulas in their header lines), generator runs of benches/gen_temp.sp (gen_temp_*.txt), and
# broken tables made here from them.
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts kfit.tcl]
set cases [file join $root tests cases kfit]
set tmp [file join [::tcltest::temporaryDirectory] kfit_tmp_[pid]]
file mkdir $tmp

# the procs, without running main
source $script

# run the script; returns a dict of its "name = value" lines, or raises on a non-zero exit
proc run {args} {
    set out [exec [info nameofexecutable] $::script {*}$args 2>@1]
    set d [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> k v]} { dict set d $k $v }
    }
    return $d
}
# exit status of a run that must fail
proc run_status {args} {
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} msg opts]} {
        set code [lindex [dict get $opts -errorcode] end]
        return [list $code $msg]
    }
    return [list 0 ""]
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc write {name text} {
    set p [file join $::tmp $name]
    set fh [open $p w]; puts -nonewline $fh $text; close $fh
    return $p
}
proc slurp {p} { set fh [open $p]; set t [read $fh]; close $fh; return $t }

# ---- a synthetic input with a known answer: a = 0.1, b = 0.2, I_P(27) = I_T(27) = 2 uA
test known-fractions {the fit returns the fractions the table was made with} -body {
    set d [run syn=[file join $cases synthetic_known.txt]]
    list [near [dict get $d frac_ptat_ir] 0.1 2e-4] [near [dict get $d frac_ptat_ic] 0.2 2e-4]
} -result {1 1}

test known-k {K ratios for I_R = 40 uA: 2, 18, 4, 16 (a factor of 2 or a swap shows)} -body {
    set d [run syn=[file join $cases synthetic_known.txt]]
    list [near [dict get $d k_rp] 2.0 0.01] [near [dict get $d k_rc] 18.0 0.01] \
         [near [dict get $d k_cp] 4.0 0.01] [near [dict get $d k_cc] 16.0 0.01]
} -result {1 1 1 1}

test known-drift {the exact mix leaves no drift} -body {
    set d [run syn=[file join $cases synthetic_known.txt]]
    expr {[dict get $d drift_fit_pct] < 0.001}
} -result 1

test known-ir {-ir scales the K ratios, not the fractions} -body {
    set d [run -ir 20 syn=[file join $cases synthetic_known.txt]]
    list [near [dict get $d k_rp] 1.0 0.01] [near [dict get $d frac_ptat_ir] 0.1 2e-4]
} -result {1 1}

test swapped-sign {a table made with b < a gives b < a} -body {
    set d [run syn=[file join $cases synthetic_swapped.txt]]
    list [near [dict get $d frac_ptat_ir] 0.2 2e-4] [near [dict get $d frac_ptat_ic] 0.1 2e-4]
} -result {1 1}

test c0-table {a C0 table with a TC is used: with it the known answer, without it another} -body {
    set with [run -c0 [file join $cases synthetic_c0_table.txt] syn=[file join $cases synthetic_c0.txt]]
    set without [run syn=[file join $cases synthetic_c0.txt]]
    list [near [dict get $with frac_ptat_ir] 0.1 2e-4] [near [dict get $without frac_ptat_ir] 0.1 0.01]
} -result {1 0}

test c0-per-corner {each corner is evaluated with its own C0 table} -body {
    set g [file join $cases synthetic_c0.txt]
    set c [file join $cases synthetic_c0_table.txt]
    # b with the C0 table the synthetic run was made for: only the mirrors' rounding (0.04%); b with
    # C0 flat: the table's TC1 of 2e-4/K shows (1.9%)
    set own [run -c0 a=$c -c0 b=$c a=$g b=$g]
    set flat [run -c0 a=$c a=$g b=$g]
    list [expr {[dict get $own b_drift_typ_codes_pct] < 0.1}] \
         [expr {[dict get $flat b_drift_typ_codes_pct] > 1.0}] \
         [near [dict get $flat frac_ptat_ir] 0.1 2e-4]
} -result {1 1 1}

test c0-per-corner-order {the order of the -c0 options and of the runs does not matter} -body {
    set g [file join $cases synthetic_c0.txt]
    set c [file join $cases synthetic_c0_table.txt]
    set x [run -c0 b=$c -c0 a=$c a=$g b=$g]
    set y [run -c0 a=$c -c0 b=$c a=$g b=$g]
    expr {$x eq $y}
} -result 1

test c0-common-and-own {a corner's own table wins over the common one, which serves the rest} -body {
    set g [file join $cases synthetic_c0.txt]
    set c [file join $cases synthetic_c0_table.txt]
    set flatp [write c0flat.txt "temp_c c0\n-40 5.7e-12\n27 5.7e-12\n125 5.7e-12\n"]
    set d [run -c0 $flatp -c0 a=$c a=$g b=$g]
    list [near [dict get $d frac_ptat_ir] 0.1 2e-4] [expr {[dict get $d b_drift_typ_codes_pct] > 1.0}]
} -result {1 1}

test c0-unknown-label {a C0 table for a corner that has no run fails} -body {
    lindex [run_status -c0 x=[file join $cases synthetic_c0_table.txt] a=[file join $cases synthetic_c0.txt]] 0
} -result 1

test c0-twice {two C0 tables for one corner fail} -body {
    set c [file join $cases synthetic_c0_table.txt]
    lindex [run_status -c0 a=$c -c0 a=$c a=[file join $cases synthetic_c0.txt]] 0
} -result 1

# ---- the generator runs (benches/gen_temp.sp at tt, ss_cold, ff_hot, with sibtick_rc's R0), with
# C0(T) of the c0 bench at each corner's 32 MHz code and k = C_IC/C0 (the design notes: K-fit)
proc fit_runs {} {
    set c $::cases
    run -c0 tt=[file join $c c0_temp_tt.txt] -c0 ss_cold=[file join $c c0_temp_ss_cold.txt] \
        -c0 ff_hot=[file join $c c0_temp_ff_hot.txt] -kappa tt=0.023 -kappa ss_cold=0.029 -kappa ff_hot=0.019 \
        tt=[file join $c gen_temp_tt.txt] ss_cold=[file join $c gen_temp_ss_cold.txt] \
        ff_hot=[file join $c gen_temp_ff_hot.txt]
}
test gen-runs {mirror counts and typical codes of the committed runs; drift, I_C/I_R and the TC1 trim of the plan} -body {
    set d [fit_runs]
    list [dict get $d n_rp] [dict get $d n_rc] [dict get $d n_cp] [dict get $d n_cc] \
         [dict get $d tc1_code] [dict get $d tc2_code] [expr {[dict get $d drift_pct] < 0.1}] \
         [near [dict get $d ratio_27] 1.0 0.001] [expr {[dict get $d tc1_step_ppm_k] <= 12.0}] \
         [expr {[dict get $d tc1_range_lo_ppm_k] <= -150 && [dict get $d tc1_range_hi_ppm_k] >= 150}]
} -result {6 64 9.5 58.375 16 4 1 1 1 1}

test gen-runs-c0-moves-fit {C0's junction TC and the IC term move the fit: without them the TC1 code differs} -body {
    set c $::cases
    set flat [run tt=[file join $c gen_temp_tt.txt] ss_cold=[file join $c gen_temp_ss_cold.txt] \
                  ff_hot=[file join $c gen_temp_ff_hot.txt]]
    set d [fit_runs]
    list [expr {[dict get $flat frac_ptat_ic] != [dict get $d frac_ptat_ic]}] \
         [expr {[dict get $d ss_cold_drift_typ_codes_pct] > 0 && [dict get $d ff_hot_drift_typ_codes_pct] > 0}]
} -result {1 1}

test kappa-zero {-kappa 0 is the fit without the term} -body {
    set k [file join $::cases synthetic_known.txt]
    set a [run -kappa 0 syn=$k]
    set b [run syn=$k]
    expr {[dict get $a frac_ptat_ic] == [dict get $b frac_ptat_ic] && [dict get $a drift_pct] == [dict get $b drift_pct]}
} -result 1

test kappa-known {with k the fit tracks (u + k)/(1 + k): the TC part b - a shrinks by 1/(1 + k)} -body {
    set d [run -kappa 0.1 syn=[file join $::cases synthetic_known.txt]]
    list [near [dict get $d frac_ptat_ir] 0.1 2e-4] \
         [near [expr {[dict get $d frac_ptat_ic] - [dict get $d frac_ptat_ir]}] [expr {0.1/1.1}] 5e-4] \
         [expr {[dict get $d drift_fit_pct] < 0.05}]
} -result {1 1 1}

test kappa-bad {a k outside 0..0.5, or for a corner with no run, fails} -body {
    set k [file join $::cases synthetic_known.txt]
    list [lindex [run_status -kappa 2 syn=$k] 0] [lindex [run_status -kappa x=0.1 syn=$k] 0] \
         [lindex [run_status -kappa abc syn=$k] 0]
} -result {1 1 1}

# ---- the worst picks, unequal extremes in both orders
test drift-worst-cold {drift takes the larger end: cold end larger} -body {
    # f/f27 - 1 = -0.3% at -40, +0.1% at 125
    lassign [kfit::drift {-40 0 27 60 125} {1 1 1 1 1} {0.997 0.999 1.0 1.0005 1.001} {1 1 1 1 1}] d s at
    format "%.4f %.4f %g" $d $s $at
} -result {0.3000 -0.3000 -40}

test drift-worst-hot {drift takes the larger end: hot end larger} -body {
    lassign [kfit::drift {-40 0 27 60 125} {1 1 1 1 1} {0.999 0.9995 1.0 1.001 1.003} {1 1 1 1 1}] d s at
    format "%.4f %.4f %g" $d $s $at
} -result {0.3000 0.3000 125}

test tc2-spread-both-orders {the TC2 spread and needed range do not depend on the order of the corners} -body {
    set a [run tt=[file join $cases gen_temp_tt.txt] ss_cold=[file join $cases gen_temp_ss_cold.txt] \
               ff_hot=[file join $cases gen_temp_ff_hot.txt]]
    set b [run tt=[file join $cases gen_temp_tt.txt] ff_hot=[file join $cases gen_temp_ff_hot.txt] \
               ss_cold=[file join $cases gen_temp_ss_cold.txt]]
    list [expr {[dict get $a tc2_code_spread] == [dict get $b tc2_code_spread]}] \
         [expr {[dict get $a tc2_needed_it_range_pct] == [dict get $b tc2_needed_it_range_pct]}] \
         [expr {[dict get $a tc2_needed_it_range_pct] > 0}]
} -result {1 1 1}

test best-codes-tie {of equal drifts the TC2 code nearest the design code wins, either side} -body {
    # TC2 codes 3, 4, 5 with the same rows: equal drift, so the code nearest the design is kept
    set rows {}
    foreach line [split [slurp [file join $cases synthetic_swapped.txt]] \n] {
        if {[regexp {^(-?[0-9.]+) 4 (.*)$} $line -> T rest]} {
            foreach c {3 4 5} { lappend rows "$T $c $rest" }
        }
    }
    set t [kfit::read_gen [write tie.txt [join $rows \n]\n]]
    set m [dict create nrp 16 nrc 64 ncp 8 ncc 72]
    list [lindex [kfit::best_codes $t $m "" 4] 2] [lindex [kfit::best_codes $t $m "" 3] 2] \
         [lindex [kfit::best_codes $t $m "" 5] 2]
} -result {4 3 5}

test best-codes-far {with equal drifts, a design code off the table picks the nearest code} -body {
    set rows {}
    foreach line [split [slurp [file join $cases synthetic_swapped.txt]] \n] {
        if {[regexp {^(-?[0-9.]+) 4 (.*)$} $line -> T rest]} {
            foreach c {3 4 5} { lappend rows "$T $c $rest" }
        }
    }
    set t [kfit::read_gen [write tie2.txt [join $rows \n]\n]]
    set m [dict create nrp 16 nrc 64 ncp 8 ncc 72]
    list [lindex [kfit::best_codes $t $m "" 0] 2] [lindex [kfit::best_codes $t $m "" 7] 2]
} -result {3 5}

# ---- broken inputs must fail with a non-zero exit
set good [slurp [file join $cases gen_temp_tt.txt]]

test truncated-row {a table cut inside a row fails} -body {
    set p [write cut_row.txt [string range $good 0 end-30]]
    lindex [run_status tt=$p] 0
} -result 1

test truncated-rows {a table cut at a row boundary (last code short) fails} -body {
    set lines [split [string trimright $good \n] \n]
    set p [write cut_rows.txt [join [lrange $lines 0 end-3] \n]\n]
    lindex [run_status tt=$p] 0
} -result 1

test garbled-field {a non-numeric field fails} -body {
    set p [write garbled.txt [regsub {(\n-1\.000000000e\+01\s+\S+\s+)\S+} $good {\1x.y}]]
    lindex [run_status tt=$p] 0
} -result 1

test nan-field {a nan fails} -body {
    set p [write nan.txt [regsub {(\n-1\.000000000e\+01\s+\S+\s+)\S+} $good {\1nan}]]
    lindex [run_status tt=$p] 0
} -result 1

test short-span {a table that does not reach 125 C fails} -body {
    set keep {}
    foreach line [split $good \n] {
        if {[regexp {^\s*(\S+)} $line -> t] && [string is double -strict $t] && $t > 100} continue
        lappend keep $line
    }
    set p [write span.txt [join $keep \n]]
    lindex [run_status tt=$p] 0
} -result 1

test empty {an empty table fails} -body {
    set p [write empty.txt ""]
    lindex [run_status tt=$p] 0
} -result 1

test missing-file {a missing table fails} -body {
    lindex [run_status tt=[file join $tmp nowhere.txt]] 0
} -result 1

test garbled-c0 {a C0 table with a missing field fails} -body {
    set p [write c0bad.txt "temp_c c0\n-40 5.7e-12\n27\n125 5.8e-12\n"]
    lindex [run_status -c0 $p syn=[file join $cases synthetic_known.txt]] 0
} -result 1

test no-design-code {a table without the design TC2 code fails} -body {
    lindex [run_status -design 0 syn=[file join $cases synthetic_swapped.txt]] 0
} -result 1

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
