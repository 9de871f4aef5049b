#!/usr/bin/env tclsh
# kfit.tcl: finds the K ratios of sibtick_kdist from generator runs.
#
#   f_OUT = 2 (I_C/I_R) / (R0 C0)
#   I_R = K_RP I_P + K_RC I_T      I_C = K_CP I_P + K_CC I_T
#
# I_C/I_R must track u(T) = R0(T)C0(T) / R0(27)C0(27). With fractions a = K_RP I_P(27)/I_R(27) and
# b = K_CP I_P(27)/I_C(27), and p = I_P/I_P(27), t = I_T/I_T(27):
#
#   b p + (1-b) t = u (a p + (1-a) t)   <=>   b (p-t) - a u (p-t) = (u-1) t
#
# which is linear in (a, b): a least-squares fit over temperature cancels TC1 and TC2 together
# (TC1 sets b-a; TC2, given TC1 = 0, sets a).
#
# The charge window adds a term that follows I_C/I_R: sibtick_rc dumps I_C at I_C*RD (RD a copy of
# R0) and ends a charge at V_R = I_R*R0, so the IC node's capacitance C_IC returns
# C_IC*(I_C/I_R - 1)*V_R more charge than it took, and at lock
#
#   f ~ r (1 + k (r - 1)) / u,   r = I_C/I_R,   k = C_IC / C0
#
# (the design notes: front end). With k the fit tracks u_k = (u + k)/(1 + k) instead of u, and
# every drift is taken with the term; k = 0 leaves it out. The fit is then realised in units of the generator's
# branch (4 units a branch, so a unit is I/4): whole units for I_R, a quarter-unit step for the fixed
# PTAT part of I_C plus the 5-bit TC1 trim (LSB 0.137 unit, mid code 16), an eighth-unit step for the
# CTAT part of I_C (sets I_C/I_R = 1 at 27 C; a quarter unit is 0.36% of I_C, too coarse for 0.2%). Every TC1 and TC2 code is then tried on the realised
# mirrors: the typical optimum is the pair with the least drift, drift = max |f(T)/f(27) - 1|; TC2
# codes whose drift is within 0.002 %-points of the least count as equal, and of those the one
# nearest the design code is taken. The fixed PTAT part is moved once so that the typical TC1 code
# (at the design TC2 code) sits at the middle of the trim.
#
# usage: tclsh scripts/kfit.tcl ?-c0 ?LABEL=?FILE ...? ?-design CODE? ?-ir UA? LABEL=TABLE ?LABEL=TABLE ...?
#   TABLE: gen_temp.txt as benches/gen_temp.sp writes it: columns temp_c tc2 i_p i_t r0 (one
#          header line allowed, '#' comments allowed); the first table is the design corner, the
#          others are evaluated with its mirrors (their TC2 spread sizes the TC2 trim).
#   -c0:   a table "temp_c c0": C0 against temperature at the code that the corner runs at (from the
#          c0 bench at each temperature; its off units' junctions give it a TC that depends on the
#          code). -c0 LABEL=FILE gives that corner's table; -c0 FILE gives the table of every corner
#          that has none of its own; a corner with neither takes C0 flat. May be given many times.
#   -kappa: k = C_IC/C0 at the corner's code (IC's capacitance from kdist_rout's cout_ic_ff, its
#          wire and sibtick_rc's own, over C0 from the c0 bench); -kappa LABEL=K for one corner,
#          -kappa K for every corner without its own; default 0.
#   -design: the TC2 code the mirrors are built for (default 4, the middle of 0..7).
#   -ir:   I_R at 27 C in uA (default 40).
#   -lsb:  the TC1 trim LSB in units (default 0.137).
# Exit status 1 on any malformed, truncated or incomplete input.

namespace eval kfit {
    variable units_per_branch 4     ;# the bench's copy of I_P or I_T is 4 units
    variable lsb 0.137              ;# TC1 trim LSB in units: lvt 0.65/20 against a 2/8 unit (tt run)
    variable tc1_mid 16
    variable ncodes1 32
}

proc kfit::fail {msg} {
    puts stderr "kfit: error: $msg"
    exit 1
}

proc kfit::isnum {s} {
    expr {[string is double -strict $s] && ![string match -nocase *nan* $s] && ![string match -nocase *inf* $s]}
}

# Read a generator table; returns a dict code -> {temps ip it r0} (lists, ascending temperature).
proc kfit::read_gen {path} {
    if {![file readable $path]} { fail "$path: cannot read" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set rows {}
    set lineno 0
    set header_seen 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set f [regexp -all -inline {\S+} $line]
        if {!$header_seen && ![isnum [lindex $f 0]]} {
            if {[llength $f] != 5} { fail "$path:$lineno: header has [llength $f] columns, expected 5" }
            set header_seen 1
            continue
        }
        set header_seen 1
        if {[llength $f] != 5} { fail "$path:$lineno: [llength $f] fields, expected 5 (truncated?)" }
        foreach v $f { if {![isnum $v]} { fail "$path:$lineno: not a number: $v" } }
        lassign $f temp code ip it r0
        if {$code != round($code) || $code < 0 || $code > 7} { fail "$path:$lineno: TC2 code $code not in 0..7" }
        if {$ip <= 0 || $it <= 0 || $r0 <= 0} { fail "$path:$lineno: currents and R0 must be positive" }
        lappend rows [list $temp [expr {int(round($code))}] $ip $it $r0]
    }
    if {[llength $rows] == 0} { fail "$path: no data" }
    set tab [dict create]
    foreach r [lsort -real -index 0 $rows] {
        lassign $r temp code ip it r0
        dict lappend tab $code $r
    }
    set ref {}
    dict for {code rs} $tab {
        set temps [lmap r $rs {lindex $r 0}]
        for {set i 1} {$i < [llength $temps]} {incr i} {
            if {[lindex $temps $i] <= [lindex $temps [expr {$i-1}]]} {
                fail "$path: TC2 code $code: temperature [lindex $temps $i] repeated"
            }
        }
        if {[llength $temps] < 5} { fail "$path: TC2 code $code: only [llength $temps] temperatures" }
        if {[lindex $temps 0] > -40 || [lindex $temps end] < 125} {
            fail "$path: TC2 code $code spans [lindex $temps 0]..[lindex $temps end] C, not -40..125 C"
        }
        if {$ref eq ""} {
            set ref $temps
        } elseif {$temps ne $ref} {
            fail "$path: TC2 code $code has other temperatures than the first code (truncated?)"
        }
        dict set tab $code [list $temps [lmap r $rs {lindex $r 2}] [lmap r $rs {lindex $r 3}] [lmap r $rs {lindex $r 4}]]
    }
    return $tab
}

# Read a C0 table: temp_c c0; returns {temps c0s}.
proc kfit::read_c0 {path} {
    if {![file readable $path]} { fail "$path: cannot read" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set rows {}
    set lineno 0
    set header_seen 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set f [regexp -all -inline {\S+} $line]
        if {!$header_seen && ![isnum [lindex $f 0]]} { set header_seen 1; continue }
        set header_seen 1
        if {[llength $f] != 2} { fail "$path:$lineno: [llength $f] fields, expected 2" }
        foreach v $f { if {![isnum $v]} { fail "$path:$lineno: not a number: $v" } }
        if {[lindex $f 1] <= 0} { fail "$path:$lineno: C0 must be positive" }
        lappend rows $f
    }
    if {[llength $rows] < 2} { fail "$path: fewer than 2 rows" }
    set rows [lsort -real -index 0 $rows]
    return [list [lmap r $rows {lindex $r 0}] [lmap r $rows {lindex $r 1}]]
}

# Interpolation of ys(xs) at x, inside the table only: quadratic through the three nearest points
# (the curves are smooth; 27 C falls between the rows of a 5 K sweep).
proc kfit::interp {xs ys x} {
    set n [llength $xs]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        kfit::fail "temperature $x outside the table ([lindex $xs 0]..[lindex $xs end] C)"
    }
    set i 0
    while {$i < $n - 1 && [lindex $xs [expr {$i+1}]] < $x} { incr i }
    # three points i0..i0+2 around x
    set i0 [expr {$i - 1}]
    if {$i0 < 0} { set i0 0 }
    if {$i0 > $n - 3} { set i0 [expr {$n - 3}] }
    set y 0.0
    for {set j $i0} {$j < $i0 + 3} {incr j} {
        set w 1.0
        for {set k $i0} {$k < $i0 + 3} {incr k} {
            if {$k == $j} continue
            set w [expr {$w * ($x - [lindex $xs $k]) / ([lindex $xs $j] - [lindex $xs $k])}]
        }
        set y [expr {$y + $w * [lindex $ys $j]}]
    }
    return $y
}

# u(T) = R0 C0 / (R0 C0)(27) on the table's temperatures.
proc kfit::u_of {temps r0s c0} {
    set r27 [interp $temps $r0s 27]
    if {$c0 eq ""} {
        return [lmap r $r0s {expr {$r / $r27}}]
    }
    lassign $c0 ct cv
    set c27 [interp $ct $cv 27]
    set u {}
    foreach T $temps r $r0s {
        lappend u [expr {$r / $r27 * [interp $ct $cv $T] / $c27}]
    }
    return $u
}

# Least-squares (a, b) for one TC2 code of a table.
proc kfit::fit_ab {temps ips its u {kap 0.0}} {
    set u [lmap uu $u {expr {($uu + $kap) / (1.0 + $kap)}}]
    set ip27 [interp $temps $ips 27]
    set it27 [interp $temps $its 27]
    set s11 0.0; set s12 0.0; set s22 0.0; set r1 0.0; set r2 0.0
    foreach ip $ips it $its uu $u {
        set p [expr {$ip / $ip27}]
        set t [expr {$it / $it27}]
        set x1 [expr {$p - $t}]
        set x2 [expr {-$uu * ($p - $t)}]
        set y [expr {($uu - 1.0) * $t}]
        set s11 [expr {$s11 + $x1*$x1}]
        set s12 [expr {$s12 + $x1*$x2}]
        set s22 [expr {$s22 + $x2*$x2}]
        set r1 [expr {$r1 + $x1*$y}]
        set r2 [expr {$r2 + $x2*$y}]
    }
    set det [expr {$s11*$s22 - $s12*$s12}]
    if {abs($det) < 1e-30} { fail "singular fit: I_P and I_T have the same temperature dependence" }
    set b [expr {($r1*$s22 - $r2*$s12) / $det}]
    set a [expr {($s11*$r2 - $s12*$r1) / $det}]
    return [list $a $b]
}

# Drift of f ~ (I_C/I_R)/u over the table, in %: max |f(T)/f(27) - 1| * 100, and its temperature.
proc kfit::drift {temps ircs iccs u} {
    set f {}
    foreach ir $ircs ic $iccs uu $u { lappend f [expr {$ic / $ir / $uu}] }
    set f27 [interp $temps $f 27]
    set worst 0.0
    set at [lindex $temps 0]
    foreach T $temps ff $f {
        set d [expr {($ff / $f27 - 1.0) * 100.0}]
        if {abs($d) > abs($worst)} { set worst $d; set at $T }
    }
    return [list [expr {abs($worst)}] $worst $at]
}

# f(T)/f(27) - 1 in % at one temperature, f ~ (I_C/I_R)/u.
proc kfit::devpct {temps ircs iccs u T} {
    set f {}
    foreach ir $ircs ic $iccs uu $u { lappend f [expr {$ic / $ir / $uu}] }
    return [expr {([interp $temps $f $T] / [interp $temps $f 27] - 1.0) * 100.0}]
}

# I_R(T), I_C(T) of a realised mirror set at one TC1 code and one TC2 code of a table; with kap,
# I_C carries the window's term (see the header), so that I_C/I_R is the ratio that f follows.
proc kfit::currents {tab code2 m code1 {kap 0.0}} {
    variable units_per_branch
    variable lsb
    lassign [dict get $tab $code2] temps ips its r0s
    set ir {}; set ic {}
    set ncp [expr {[dict get $m ncp] + $code1 * $lsb}]
    foreach ip $ips it $its {
        set up [expr {$ip / $units_per_branch}]
        set ut [expr {$it / $units_per_branch}]
        set irv [expr {[dict get $m nrp]*$up + [dict get $m nrc]*$ut}]
        set icv [expr {$ncp*$up + [dict get $m ncc]*$ut}]
        lappend ir $irv
        # I_C with the window's term folded in: r -> r (1 + k (r - 1))
        lappend ic [expr {$icv * (1.0 + $kap * ($icv / $irv - 1.0))}]
    }
    return [list $temps $ir $ic $r0s]
}

# Best TC1 code of a table at one TC2 code for a mirror set: {drift tc1}.
proc kfit::best_tc1 {tab code2 m c0 {kap 0.0}} {
    variable ncodes1
    set b {}
    for {set c1 0} {$c1 < $ncodes1} {incr c1} {
        lassign [currents $tab $code2 $m $c1 $kap] temps ir ic r0s
        set d [lindex [drift $temps $ir $ic [u_of $temps $r0s $c0]] 0]
        if {$b eq "" || $d < [lindex $b 0]} { set b [list $d $c1] }
    }
    return $b
}

# Best TC1 and TC2 codes of a table for a mirror set: {drift tc1 tc2}. For each TC2 code the TC1
# code of least drift; of the TC2 codes within tol %-points of the least drift, the nearest to
# the design code (the lower on a tie).
proc kfit::best_codes {tab m c0 design {tol 0.002} {kap 0.0}} {
    variable ncodes1
    set per {}
    foreach code2 [lsort -integer [dict keys $tab]] {
        set b {}
        for {set c1 0} {$c1 < $ncodes1} {incr c1} {
            lassign [currents $tab $code2 $m $c1 $kap] temps ir ic r0s
            set d [lindex [drift $temps $ir $ic [u_of $temps $r0s $c0]] 0]
            if {$b eq "" || $d < [lindex $b 0]} { set b [list $d $c1 $code2] }
        }
        lappend per $b
    }
    set dmin [lindex [lsort -real -index 0 $per] 0 0]
    set best {}
    foreach b $per {
        if {[lindex $b 0] > $dmin + $tol} continue
        if {$best eq "" || abs([lindex $b 2] - $design) < abs([lindex $best 2] - $design)} { set best $b }
    }
    return $best
}

# TC1 of (I_C/I_R)/u in ppm/K from a straight-line fit over the table.
proc kfit::tc1_ppm {temps ir ic u} {
    set n 0; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach T $temps a $ir b $ic uu $u {
        set y [expr {$b / $a / $uu}]
        incr n
        set sx [expr {$sx + $T}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $T*$T}]; set sxy [expr {$sxy + $T*$y}]
    }
    set slope [expr {($n*$sxy - $sx*$sy) / ($n*$sxx - $sx*$sx)}]
    set mean [expr {$sy / $n}]
    return [expr {$slope / $mean * 1e6}]
}

proc kfit::fmt {x {d 4}} { format "%.${d}f" $x }

proc kfit::main {argv} {
    variable units_per_branch
    variable lsb
    variable tc1_mid
    variable ncodes1
    set c0all ""
    set c0lab [dict create]
    set kall ""
    set klab [dict create]
    set design 4
    set ir_ua 40.0
    set tables {}
    while {[llength $argv]} {
        set argv [lassign $argv arg]
        switch -glob -- $arg {
            -c0 {
                set argv [lassign $argv spec]
                if {[regexp {^([^=]+)=(.+)$} $spec -> lab path]} {
                    if {[dict exists $c0lab $lab]} { fail "-c0: two tables for $lab" }
                    dict set c0lab $lab [list [read_c0 $path] $path]
                } else {
                    if {$c0all ne ""} { fail "-c0: two tables for every corner" }
                    set c0all [list [read_c0 $spec] $spec]
                }
            }
            -kappa {
                set argv [lassign $argv spec]
                if {[regexp {^([^=]+)=(.+)$} $spec -> lab k]} {
                    if {![isnum $k] || $k < 0 || $k > 0.5} { fail "-kappa: $k is not a number in 0..0.5" }
                    if {[dict exists $klab $lab]} { fail "-kappa: two values for $lab" }
                    dict set klab $lab $k
                } else {
                    if {![isnum $spec] || $spec < 0 || $spec > 0.5} { fail "-kappa: $spec is not a number in 0..0.5" }
                    if {$kall ne ""} { fail "-kappa: two values for every corner" }
                    set kall $spec
                }
            }
            -design {
                set argv [lassign $argv design]
                if {![string is integer -strict $design] || $design < 0 || $design > 7} { fail "-design: 0..7" }
            }
            -ir {
                set argv [lassign $argv ir_ua]
                if {![isnum $ir_ua] || $ir_ua <= 0} { fail "-ir: a positive number of uA" }
            }
            -lsb {
                set argv [lassign $argv lsb]
                if {![isnum $lsb] || $lsb <= 0} { fail "-lsb: a positive number of units" }
            }
            -* { fail "unknown option $arg" }
            *=* {
                set i [string first = $arg]
                lappend tables [string range $arg 0 [expr {$i-1}]] [string range $arg [expr {$i+1}] end]
            }
            default { fail "expected LABEL=TABLE, got $arg" }
        }
    }
    if {![llength $tables]} { fail "usage: kfit.tcl ?-c0 ?LABEL=?FILE ...? ?-design CODE? ?-ir UA? LABEL=TABLE ..." }
    set data [dict create]
    foreach {label path} $tables {
        if {[dict exists $data $label]} { fail "two runs labelled $label" }
        dict set data $label [read_gen $path]
    }
    # C0(T) of each corner: its own table, else the common one, else flat
    foreach lab [dict keys $c0lab] {
        if {![dict exists $data $lab]} { fail "-c0 $lab=...: no run labelled $lab" }
    }
    foreach lab [dict keys $klab] {
        if {![dict exists $data $lab]} { fail "-kappa $lab=...: no run labelled $lab" }
    }
    set kof [dict create]
    foreach {label path} $tables {
        if {[dict exists $klab $label]} {
            dict set kof $label [dict get $klab $label]
        } elseif {$kall ne ""} {
            dict set kof $label $kall
        } else {
            dict set kof $label 0.0
        }
    }
    set c0of [dict create]
    set c0src [dict create]
    foreach {label path} $tables {
        if {[dict exists $c0lab $label]} {
            lassign [dict get $c0lab $label] tab cpath
            dict set c0of $label $tab
            dict set c0src $label "table [file tail $cpath]"
        } elseif {$c0all ne ""} {
            lassign $c0all tab cpath
            dict set c0of $label $tab
            dict set c0src $label "table [file tail $cpath]"
        } else {
            dict set c0of $label ""
            dict set c0src $label "flat (C0's off-state junction share and its TC are not in this fit)"
        }
    }
    lassign $tables dlabel dpath
    set tab [dict get $data $dlabel]
    if {![dict exists $tab $design]} { fail "$dpath: no rows for the design TC2 code $design" }

    puts "# kfit: K ratios of sibtick_kdist"
    foreach {label path} $tables { puts "# run $label: [file tail $path] ([dict size [dict get $data $label]] TC2 codes)" }
    foreach {label path} $tables { puts "# C0(T) of $label: [dict get $c0src $label]; k = C_IC/C0 = [dict get $kof $label]" }
    set c0 [dict get $c0of $dlabel]
    set kap [dict get $kof $dlabel]
    puts "# design corner $dlabel, TC2 code $design, I_R(27 C) = $ir_ua uA"

    # 1. continuous fit at the design code
    lassign [dict get $tab $design] temps ips its r0s
    set u [u_of $temps $r0s $c0]
    lassign [fit_ab $temps $ips $its $u $kap] a b
    set ip27 [interp $temps $ips 27]
    set it27 [interp $temps $its 27]
    set ir [expr {$ir_ua * 1e-6}]
    puts "frac_ptat_ir = [fmt $a 5]"
    puts "frac_ptat_ic = [fmt $b 5]"
    puts "k_rp = [fmt [expr {$a*$ir/$ip27}] 4]"
    puts "k_rc = [fmt [expr {(1-$a)*$ir/$it27}] 4]"
    puts "k_cp = [fmt [expr {$b*$ir/$ip27}] 4]"
    puts "k_cc = [fmt [expr {(1-$b)*$ir/$it27}] 4]"
    set ircs {}; set iccs {}
    foreach ip $ips it $its {
        set irv [expr {$a*$ip/$ip27 + (1-$a)*$it/$it27}]
        set icv [expr {$b*$ip/$ip27 + (1-$b)*$it/$it27}]
        lappend ircs $irv
        lappend iccs [expr {$icv * (1.0 + $kap * ($icv / $irv - 1.0))}]
    }
    puts "drift_fit_pct = [fmt [lindex [drift $temps $ircs $iccs $u] 0] 4]"

    # 2. realisation in units (a unit is a quarter of the bench's branch copy)
    set up27 [expr {$ip27 / $units_per_branch}]
    set ut27 [expr {$it27 / $units_per_branch}]
    set nrp [expr {round($a*$ir/$up27)}]
    set nrc [expr {round((1-$a)*$ir/$ut27)}]
    set ir_real [expr {$nrp*$up27 + $nrc*$ut27}]
    set ncp_all [expr {$b*$ir_real/$up27}]
    set ncp [expr {round(4.0*($ncp_all - $tc1_mid*$lsb)) / 4.0}]
    set code1 [expr {round(($ncp_all - $ncp) / $lsb)}]
    set ncc [expr {round(8.0*($ir_real - ($ncp + $code1*$lsb)*$up27) / $ut27) / 8.0}]
    set m [dict create nrp $nrp nrc $nrc ncp $ncp ncc $ncc]

    # 3. typical optimum of the codes on the realised mirrors, at the design corner. The fixed PTAT
    # part of I_C is moved once, by quarter units, so that the typical TC1 code sits at the middle of
    # the trim (the PTAT content ncp + code*lsb, which sets TC1, stays); then the CTAT part is set
    # again for I_C/I_R = 1 at the best codes, until the codes stay
    # (the centring takes the TC1 code at the design TC2 code: the TC2 trim moves the drift by less
    # than 0.01% over its range, so its best code wanders, and TC1 with it)
    set c1d [lindex [best_tc1 $tab $design $m $c0 $kap] 1]
    dict set m ncp [expr {round(4.0*([dict get $m ncp] + ($c1d - $tc1_mid)*$lsb)) / 4.0}]
    for {set iter 0} {$iter < 8} {incr iter} {
        lassign [best_codes $tab $m $c0 $design 0.002 $kap] dbest c1best c2best
        lassign [dict get $tab $c2best] tb ipb itb
        set upb [expr {[interp $tb $ipb 27] / $units_per_branch}]
        set utb [expr {[interp $tb $itb 27] / $units_per_branch}]
        set irb27 [expr {$nrp*$upb + $nrc*$utb}]
        set ncc2 [expr {round(8.0*($irb27 - ([dict get $m ncp] + $c1best*$lsb)*$upb) / $utb) / 8.0}]
        if {$ncc2 == [dict get $m ncc]} break
        dict set m ncc $ncc2
    }
    set ncp [dict get $m ncp]
    puts "n_rp = $nrp"
    puts "n_rc = $nrc"
    puts "n_cp = $ncp"
    puts "n_cc = [dict get $m ncc]"
    puts "tc1_lsb_units = $lsb"
    puts "tc1_code = $c1best"
    puts "tc2_code = $c2best"
    lassign [currents $tab $c2best $m $c1best $kap] temps irb icb r0b
    set ub [u_of $temps $r0b $c0]
    lassign [drift $temps $irb $icb $ub] dabs dsigned dat
    puts "drift_pct = [fmt $dabs 4]"
    puts "drift_worst_at_c = [fmt $dat 1]"
    foreach {T n} {-40 m40 85 85 125 125} { puts "dev_${n}_pct = [fmt [devpct $temps $irb $icb $ub $T] 4]" }
    set ratio27 [expr {[interp $temps $icb 27] / [interp $temps $irb 27]}]
    puts "ratio_27 = [fmt $ratio27 5]"
    puts "ir_27_ua = [fmt [expr {[interp $temps $irb 27]*1e6}] 3]"
    puts "ic_27_ua = [fmt [expr {[interp $temps $icb 27]*1e6}] 3]"
    foreach T {-40 27 125} {
        set vr [expr {[interp $temps $irb $T] * [interp $temps $r0b $T]}]
        puts "vr_[string map {- m} $T]_v = [fmt $vr 4]"
    }
    # TC1 trim: step and range, from the TC1 of (I_C/I_R)/u at codes 0 and 31
    lassign [currents $tab $c2best $m 0 $kap] temps ir0 ic0 r00
    lassign [currents $tab $c2best $m [expr {$ncodes1-1}] $kap] temps ir1 ic1 r01
    set t0 [tc1_ppm $temps $ir0 $ic0 [u_of $temps $r00 $c0]]
    set t1 [tc1_ppm $temps $ir1 $ic1 [u_of $temps $r01 $c0]]
    lassign [currents $tab $c2best $m $c1best $kap] temps irt ict r0t
    set tt [tc1_ppm $temps $irt $ict [u_of $temps $r0t $c0]]
    puts "tc1_step_ppm_k = [fmt [expr {($t1 - $t0) / ($ncodes1-1)}] 2]"
    puts "tc1_range_lo_ppm_k = [fmt [expr {$t0 - $tt}] 1]"
    puts "tc1_range_hi_ppm_k = [fmt [expr {$t1 - $tt}] 1]"
    # TC2 trim: R_BC change a code, from the table's I_T(27) at each code
    set codes [lsort -integer [dict keys $tab]]
    lassign [dict get $tab [lindex $codes 0]] tlo - itl
    lassign [dict get $tab [lindex $codes end]] thi - ith
    set itlo [interp $tlo $itl 27]
    set ithi [interp $thi $ith 27]
    puts "tc2_it_range_pct = [fmt [expr {($ithi/$itlo - 1)*100}] 2]"

    # 4. the other corners with the same mirrors: their best codes, and the drift at the typical codes
    set c2min $c2best; set c2max $c2best
    set amin $a; set amax $a
    foreach {label path} [lrange $tables 2 end] {
        set t [dict get $data $label]
        set c0x [dict get $c0of $label]
        set kx [dict get $kof $label]
        if {![dict exists $t $c2best]} { fail "$path: no rows for TC2 code $c2best" }
        lassign [best_codes $t $m $c0x $design 0.002 $kx] d c1 c2
        lassign [currents $t $c2best $m $c1best $kx] temps irx icx r0x
        set dtyp [lindex [drift $temps $irx $icx [u_of $temps $r0x $c0x]] 0]
        if {![dict exists $t $design]} { fail "$path: no rows for the design TC2 code $design" }
        lassign [dict get $t $design] tx ipx itx r0xx
        lassign [fit_ab $tx $ipx $itx [u_of $tx $r0xx $c0x] $kx] ax bx
        puts "${label}_tc1_code = $c1"
        puts "${label}_tc2_code = $c2"
        puts "${label}_drift_best_pct = [fmt $d 4]"
        puts "${label}_drift_typ_codes_pct = [fmt $dtyp 4]"
        set ux [u_of $temps $r0x $c0x]
        foreach {T n} {-40 m40 85 85 125 125} {
            puts "${label}_dev_${n}_pct = [fmt [devpct $temps $irx $icx $ux $T] 4]"
        }
        puts "${label}_frac_ptat_ir = [fmt $ax 5]"
        if {$c2 < $c2min} { set c2min $c2 }
        if {$c2 > $c2max} { set c2max $c2 }
        if {$ax < $amin} { set amin $ax }
        if {$ax > $amax} { set amax $ax }
    }
    puts "tc2_code_spread = [expr {$c2max - $c2min}]"
    # R_BC change that would move the fitted PTAT share of I_R across the corners' spread:
    # a = x p / (x p + (1-x) t) moves by -a(1-a) dI_T/I_T
    puts "tc2_needed_it_range_pct = [fmt [expr {($amax - $amin) / ($a*(1-$a)) * 100}] 2]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    kfit::main $argv
}
