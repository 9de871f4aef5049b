# merge.tcl - folds the parallel devices of a drawn cell's flat extracted netlist (the one that
# `signoff extract` writes, with the schematic's net names), so that every simulation carries one
# device where the layout draws N identical units.
#
# The drawn kdist extracts as 422 MOS (one a drawn unit) where its schematic has 61 instances with
# m; a whole-loop microsecond then costs about twice the schematic's. Only the kit's MOS and bipolar
# devices are folded, and only where their lines agree in everything but the instance name and the
# junction geometry: the same kit device, the same nodes in the same order, the same w, l and every
# other parameter. Resistors stay one line a drawn segment: with m on the kit's res_high_po
# subcircuits, sibtick_gen's I_T came out 3.7% low at tt (gen_start), so m does not stand for
# parallel segments there. A folded
# group of N gets m = N and mult = N (ngspice's m multiplies the device; the kit divides its
# mismatch sigma by sqrt(mult), so the group draws the spread of N units), and ad, as, pd, ps
# their mean over the group, so that N times each is the group's drawn total. Capacitors and every
# other line pass unchanged. The .subckt line takes the schematic's cell name and port order (the
# level above instantiates the cell by position); the ports must be the same set.
#
#   tclsh merge.tcl EXTRACTED.spice SCHEMATIC.spice OUT.spice
# exits 1 with a reason on stderr when a line cannot be read, a device already carries m or mult,
# or the ports differ.

namespace eval merge {
    variable geometry {ad as pd ps}
    variable foldable {^sky130_fd_pr__(nfet|pfet|pnp|npn)_}   ;# MOS and bipolar models
}

# Lines of a SPICE file, continuation lines (+) joined.
proc merge::lines {path} {
    set f [open $path]
    set out {}
    foreach line [split [read $f] \n] {
        if {[regexp {^\+(.*)$} $line -> more] && [llength $out]} {
            lset out end "[lindex $out end] $more"
        } else {
            lappend out $line
        }
    }
    close $f
    return $out
}

# The name and ports of the first .subckt in a netlist's lines.
proc merge::subckt {lines} {
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} { return [lrange $words 1 end] }
    }
    error "no .subckt line"
}

# Whether a device line (its words) is a kit MOS or bipolar device: its model is the last word
# before the first parameter.
proc merge::foldable {words} {
    variable foldable
    set model ""
    foreach w [lrange $words 1 end] {
        if {[string first = $w] >= 0} { break }
        set model $w
    }
    return [regexp $foldable $model]
}

# Folds the lines of one flat extracted cell; returns the new lines.
proc merge::fold {lines name schematic_ports} {
    variable geometry
    set out {}
    set order {}
    set groups [dict create]
    set cell ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$cell ne ""} { error "a second .subckt in a flat netlist: $line" }
            set cell [lindex $words 1]
            set have [lrange $words 2 end]
            if {[lsort $have] ne [lsort $schematic_ports]} {
                error "ports differ: extracted {$have}, schematic {$schematic_ports}"
            }
            lappend out [join [list .subckt $name {*}$schematic_ports]]
            continue
        }
        if {[string index $head 0] ne "x" || ![foldable $words]} {
            if {[llength $order] && $head eq ".ends"} { lappend out {*}[emit $order $groups] ; set order {} }
            lappend out $line
            continue
        }
        # Xname node... model name=value...
        set nodes {}
        set params {}
        set geo [dict create]
        foreach w [lrange $words 1 end] {
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $w -> k v]} {
                set k [string tolower $k]
                if {$k in {m mult}} { error "a device already carries $k: $line" }
                if {$k in $geometry} {
                    if {![string is double -strict [number $v]]} { error "unreadable $k in: $line" }
                    dict set geo $k [number $v]
                } else {
                    lappend params $k=$v
                }
            } elseif {[llength $params] || [dict size $geo]} {
                error "a node after a parameter: $line"
            } else {
                lappend nodes $w
            }
        }
        if {[llength $nodes] < 2} { error "no nodes and model: $line" }
        set key [list $nodes [lsort $params]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name [lindex $words 0] params $params n 0 \
                                      sum [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0] has {}]
        }
        dict with groups $key {
            incr n
            foreach k [dict keys $geo] {
                dict set sum $k [expr {[dict get $sum $k] + [dict get $geo $k]}]
                if {$k ni $has} { lappend has $k }
            }
        }
    }
    if {[llength $order]} { error "no .ends after the devices" }
    if {$cell eq ""} { error "no .subckt line" }
    return $out
}

# One line a group, in the order the groups first appeared.
proc merge::emit {order groups} {
    variable geometry
    set out {}
    foreach key $order {
        set g [dict get $groups $key]
        set n [dict get $g n]
        set words [list [dict get $g name] {*}[lindex $key 0]]
        foreach k $geometry {
            if {$k in [dict get $g has]} {
                lappend words [format "%s=%.6g" $k [expr {[dict get $g sum $k] / $n}]]
            }
        }
        lappend words {*}[dict get $g params]
        if {$n > 1} { lappend words m=$n mult=$n }
        lappend out [join $words]
    }
    return $out
}

# A SPICE number with an optional scale suffix, in base units.
proc merge::number {word} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$} $word -> x suffix]} {
        return $word
    }
    if {$suffix eq ""} { return [expr {double($x)}] }
    return [expr {$x * [dict get $scale [string tolower $suffix]]}]
}

proc merge::main {argv} {
    if {[llength $argv] != 3} { error "usage: merge.tcl EXTRACTED.spice SCHEMATIC.spice OUT.spice" }
    lassign $argv extracted schematic outpath
    set lines [lines $extracted]
    set ports [lassign [subckt [lines $schematic]] cell]
    set folded [fold $lines $cell $ports]
    set devices 0
    foreach line $lines { if {[string match -nocase x* $line]} { incr devices } }
    set kept 0
    foreach line $folded { if {[string match -nocase x* $line]} { incr kept } }
    set f [open $outpath w]
    puts $f "* $cell: generated by scripts/merge.tcl (make pex) from [file tail $extracted], the flat"
    puts $f "* extraction that signoff extract writes; $devices devices folded into $kept. Do not edit."
    puts $f [join $folded \n]
    close $f
    puts "$cell: $devices devices folded into $kept"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {merge::main $argv} message]} {
        puts stderr "merge.tcl: $message"
        exit 1
    }
}
