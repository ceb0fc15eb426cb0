#!/usr/bin/env tclsh
# cir_canon.tcl -- canonical copy of KLayout's LVS extracted netlist.
#
#   tclsh layout/cir_canon.tcl <lvs run dir>/<cell>_extracted.cir <out.cir>
#
# KLayout 0.30.8 (the kit's LVS deck, deep mode) writes the pins of an
# extracted subcircuit in an order that changes from run to run on the same
# GDS (even without address randomisation: two of four runs had bias's VDD
# pin 4th, two had it last; the netlists match either way), and the deck puts
# the run's date and minute in the first line.  This copy is the same netlist
# in one form: the date line replaced by a fixed comment, continuation lines
# joined, the pins of every .SUBCKT sorted by name and the nets of every call
# of it (X line) permuted the same way.  Nothing else is touched: devices,
# nets and names are KLayout's.  The kit's own file stays in the run folder.
if {$argc != 2} {puts stderr "usage: cir_canon.tcl in.cir out.cir"; exit 2}
lassign $argv in out
set fh [open $in r]; set text [read $fh]; close $fh

# logical lines (a "+" line continues the previous one)
set lines {}
foreach l [split $text \n] {
    if {[string index $l 0] eq "+" && [llength $lines]} {
        lset lines end "[lindex $lines end] [string trim [string range $l 1 end]]"
    } else {
        lappend lines $l
    }
}

# pins of each subcircuit and the permutation to name order
set perm [dict create]
foreach l $lines {
    if {[regexp -nocase {^\.SUBCKT\s} $l]} {
        set w [regexp -all -inline {\S+} $l]
        set pins [lrange $w 2 end]
        if {[llength [lsort -unique $pins]] != [llength $pins]} {
            puts stderr "cir_canon: subcircuit [lindex $w 1] has a pin name twice: kept as written"
            continue
        }
        dict set perm [lindex $w 1] [lsort -indices $pins]
    }
}

set n 0
set res {}
foreach l $lines {
    if {[regexp {^\* Extracted by KLayout} $l]} {
        lappend res "* Extracted by KLayout with the kit's LVS deck; canonical copy (layout/cir_canon.tcl): no date, pins of each subcircuit in name order"
        continue
    }
    set w [regexp -all -inline {\S+} $l]
    if {[regexp -nocase {^\.SUBCKT\s} $l] && [dict exists $perm [lindex $w 1]]} {
        set p [dict get $perm [lindex $w 1]]
        set pins [lrange $w 2 end]
        set s {}
        foreach i $p {lappend s [lindex $pins $i]}
        lappend res [join [list {*}[lrange $w 0 1] {*}$s] " "]
        continue
    }
    # a call: X<name> <nets...> <subcircuit> [param=value ...]
    if {[string match -nocase X* $l]} {
        set k 1
        while {$k < [llength $w] && ![string match *=* [lindex $w $k]]} {incr k}
        set sub [lindex $w [expr {$k-1}]]
        set nets [lrange $w 1 [expr {$k-2}]]
        if {[dict exists $perm $sub] && [llength [dict get $perm $sub]] == [llength $nets]} {
            set s {}
            foreach i [dict get $perm $sub] {lappend s [lindex $nets $i]}
            lappend res [join [list [lindex $w 0] {*}$s {*}[lrange $w [expr {$k-1}] end]] " "]
            incr n
            continue
        }
    }
    lappend res $l
}
set fh [open $out w]; puts -nonewline $fh [join $res \n]; close $fh
puts "cir_canon: $out ([dict size $perm] subcircuits with pins in name order, $n calls permuted)"
