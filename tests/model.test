# Tests of the real-number model (model/sibtick_model.sv) in Icarus, through its test top
# tests/model_tb.sv, on the parameter files in tests/cases/model/ and the writer's case
# tests/cases/params/known.txt: a locked frequency worked by hand, measured on CLK_OUT to 0.01%;
# files cut short, garbled or missing a row, and a missing file, each of which must stop the run;
# the corner files tt, ss_cold and ff_hot read and lock.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set work [file join $root build tests model]
file mkdir $work

# Compiles the test top with PARAMS = path and runs it with the plusargs; returns the output, or
# an error with it when the run fails.
proc model_run {name path args} {
    global root work
    set vvp [file join $work $name.vvp]
    exec iverilog -g2012 -o $vvp "-Pmodel_tb.PARAMS=\"$path\"" [file join $root tests model_tb.sv] \
        [file join $root model sibtick_model.sv]
    return [exec vvp -n $vvp {*}$args 2>@1]
}

proc figure {output key} {
    if {![regexp -line "^$key = (\\S+)\$" $output -> v]} { error "printed no $key: $output" }
    return $v
}

# Runs a case that must fail; returns "" when it stopped with the model's message.
proc must_fail {name path pattern} {
    if {![catch {model_run $name $path} output]} { return "ran where it must stop: $output" }
    if {![regexp -- $pattern $output]} { return "stopped, but not with '$pattern': $output" }
    if {[regexp {(?m)^f_mhz = } $output]} { return "stopped, yet printed a figure: $output" }
    return ""
}

# hand_32mhz.txt: I_C = I_R = 40 uA, R0 12.5 kOhm at 42.5 C, C0(178) = 5 pF, V_os = t_win = 0:
# f_out = 2 / (5 pF * 0.5 V / 40 uA) = 32.000 MHz (the arithmetic is in the case file).
test model-hand "locked CLK_OUT at the hand-worked 32.000 MHz, within 0.01%" -body {
    set out [model_run hand [file join $here cases model hand_32mhz.txt] +code=178 +temp=42.5 +run_us=4]
    set f [figure $out f_mhz]
    set fl [figure $out f_lock_mhz]
    expr {abs($f / 32.0 - 1) <= 1e-4 && abs($fl / 32.0 - 1) <= 1e-6 ? "ok" : "f_mhz $f, f_lock_mhz $fl"}
} -result ok

# The writer's case (tests/cases/params/known.txt) at 27 C, code 178 = bits 7, 5, 4, 1:
# C0 = 4120 + 1024 + 256 + 128 + 16 = 5544 fF, V_R = 40 uA * 11.25 kOhm = 0.45 V, V_os = 0,
# t_win = 20 ps: f_out = 2 / (5544 fF * 0.45 V / 40 uA - 20 ps) = 2 / 62.35 ns = 32.0770 MHz.
test model-writer "reads the writer's file; locked CLK_OUT at 32.0770 MHz, within 0.01%" -body {
    set out [model_run known [file join $here cases params known.txt] +code=178 +temp=27 +run_us=4]
    set f [figure $out f_mhz]
    expr {abs($f / (2.0 / 62.35e-9 * 1e-6) - 1) <= 1e-4 ? "ok" : "f_mhz $f"}
} -result ok

test model-plusarg "with PARAMS empty the file comes from +PARAMS" -body {
    set out [model_run plusarg "" +PARAMS=[file join $here cases model hand_32mhz.txt] +code=178 +temp=42.5 +run_us=4]
    set f [figure $out f_mhz]
    expr {abs($f / 32.0 - 1) <= 1e-4 ? "ok" : "f_mhz $f"}
} -result ok

test model-no-end "a file cut short (no final end) stops the run" -body {
    must_fail no_end [file join $here cases model no_end.txt] {sibtick_model: .*no final 'end'}
} -result ""

test model-not-a-number "a field that is not a number stops the run" -body {
    must_fail nan [file join $here cases model not_a_number.txt] {sibtick_model: .*'13.O' is not a number}
} -result ""

test model-missing-row "a temperature without its c and v rows stops the run" -body {
    must_fail missing_row [file join $here cases model missing_row.txt] {sibtick_model: .*needs one c and one v line}
} -result ""

test model-no-file "a missing parameter file stops the run" -body {
    must_fail no_file [file join $here cases model nofile.txt] {sibtick_model: cannot read}
} -result ""

test model-temp-range "a temperature outside the rows stops the run" -body {
    if {![catch {model_run hand [file join $here cases model hand_32mhz.txt] +temp=130} out]} {
        return "ran where it must stop: $out"
    }
    regexp {sibtick_model: temperature 130 C outside} $out
} -result 1

# The corner files written from the parameter deck (for the calibration benches): each is read, and
# the loop locks at code 178 at the corner's temperature to its own lock equation within 0.01%.
foreach {corner temp} {tt 27 ss_cold -40 ff_hot 125} {
    test model-corner-$corner "tests/cases/model/$corner.txt reads and locks at code 178" -body {
        set out [model_run $corner [file join $here cases model $corner.txt] +code=178 +temp=$temp +run_us=4]
        set f [figure $out f_mhz]
        set fl [figure $out f_lock_mhz]
        expr {abs($f / $fl - 1) <= 1e-4 ? "ok" : "f_mhz $f, f_lock_mhz $fl"}
    } -result ok
}

cleanupTests
