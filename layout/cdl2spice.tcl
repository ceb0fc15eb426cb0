#!/usr/bin/env tclsh
# cdl2spice.tcl -- turn our CDL-like LVS netlist (the format the kit's KLayout
# LVS deck reads: Q/R/M/C cards, `$SUB=`, `$[model]`) into the plain
# subcircuit-call form that netgen and ngspice read (every kit device is a
# .subckt in the ngspice models and a device class in the netgen setup).
#
#   tclsh layout/cdl2spice.tcl ?-sim? in_lvs.spice out.spice
#   (-sim keeps the MOS finger count ng=, which the ngspice models use; the
#    default form is for netgen, see below)
#
# Q<n> c b e s model p=v...          -> XQ<n> c b e s model p=v...
# R<n> a b VAL $SUB=s $[model] p=v.. -> XR<n> a b s model w= l= m=   (b= dropped)
# M<n> d g s b model w= l= ng= m=    -> XM<n> d g s b model w= l= m= (ng dropped:
#                                       netgen adds the widths of the fingers,
#                                       which Magic extracts as separate devices)
# C<n> a b model p=v...              -> XC<n> a b model p=v...
# Model names are lower-cased (netgen setup and Magic use lower case).
# Anything else (.subckt, .ends, comments, X cards) is copied unchanged.

set sim 0
if {[lindex $argv 0] eq "-sim"} {set sim 1; set argv [lrange $argv 1 end]; incr argc -1}
if {$argc != 2} {puts stderr "usage: tclsh cdl2spice.tcl ?-sim? in out"; exit 2}
lassign $argv fin fout
set mosdrop [expr {$sim ? {nf} : {ng nf}}]
set fh [open $fin r]; set lines [split [read $fh] \n]; close $fh

# join continuation lines
set joined {}
foreach l $lines {
    if {[string match "+*" $l] && [llength $joined]} {
        lset joined end "[lindex $joined end] [string range $l 1 end]"
    } else {
        lappend joined $l
    }
}

proc params {toks {drop {}}} {
    set out {}
    foreach t $toks {
        if {[string first = $t] < 0} continue
        set k [string tolower [lindex [split $t =] 0]]
        if {$k in $drop} continue
        lappend out $t
    }
    return $out
}

set out {}
foreach l $joined {
    set t [regexp -all -inline {\S+} $l]
    if {![llength $t] || [string index $l 0] in {* .} } {lappend out $l; continue}
    set name [lindex $t 0]
    switch -- [string toupper [string index $name 0]] {
        Q {
            lassign $t n c b e s model
            lappend out [join [list X$name $c $b $e $s [string tolower $model] {*}[params [lrange $t 6 end]]]]
        }
        R {
            set sub ""; set model ""
            foreach x $t {
                if {[regexp -nocase {^\$?SUB=(.*)$} $x -> s]} {set sub $s}
                if {[regexp {^\$\[(.*)\]$} $x -> m]} {set model $m}
            }
            if {$sub eq "" || $model eq ""} {error "cdl2spice: cannot read resistor card: $l"}
            lappend out [join [list X$name [lindex $t 1] [lindex $t 2] $sub [string tolower $model] \
                {*}[params [lrange $t 3 end] {b $sub}]]]
        }
        M {
            lassign $t n d g s b model
            lappend out [join [list X$name $d $g $s $b [string tolower $model] {*}[params [lrange $t 6 end] $mosdrop]]]
        }
        C {
            lassign $t n a b model
            lappend out [join [list X$name $a $b [string tolower $model] {*}[params [lrange $t 4 end]]]]
        }
        default {lappend out $l}
    }
}
set fh [open $fout w]; puts $fh [join $out \n]; close $fh
