# xsch.tcl -- write xschem schematics and symbols from a compact Tcl description.
#
# Our schematics are drawn with this: every device is placed on a grid with a net label on each of its pins
# (xschem connects equal labels), and the block's pins are ipin/opin/iopin symbols. Device values refer to
# design/sizes.tcl through tcleval($::sz(NAME)), so the schematic and the hand analysis share one source.
# `make schematics` rewrites xschem/*.sch and *.sym from xschem/gen/*.tcl; a test checks that the committed files
# are what the generators write.
namespace eval xsch {
    variable lines {}
    variable x 0
    variable y 0
    variable col 0
    variable pins {}
    variable symcache
    array set symcache {}
    variable libpath {}
}

proc xsch::find_sym {sym} {
    variable libpath
    foreach d $libpath {
        set f [file join $d $sym]
        if {[file exists $f]} { return $f }
    }
    error "symbol $sym not found in $libpath"
}

# pin name -> {x y} of a symbol (centre of its pin box)
proc xsch::sym_pins {sym} {
    variable symcache
    if {[info exists symcache($sym)]} { return $symcache($sym) }
    set fh [open [xsch::find_sym $sym]]; set txt [read $fh]; close $fh
    set d {}
    foreach line [split $txt \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)} $line -> x1 y1 x2 y2 nm]} {
            lappend d $nm [list [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]]
        }
    }
    set symcache($sym) $d
    return $d
}

proc xsch::begin {} {
    variable lines; variable x; variable y; variable col; variable pins
    set lines {}; set x 0; set y 0; set col 0; set pins {}
}

proc xsch::fmt {v} {
    if {[string is double -strict $v] && $v == round($v)} { return [expr {int(round($v))}] }
    return $v
}

# place a device: sym, attribute text (name=... etc), pin->net dict. Devices go in rows of 8.
proc xsch::dev {sym attrs conn} {
    variable lines; variable x; variable y; variable col
    set px [expr {$col * 200}]; set py [expr {$y}]
    set attrs [string map [list \{ \\\{ \} \\\}] $attrs]
    lappend lines "C {$sym} [fmt $px] [fmt $py] 0 0 {$attrs}"
    set sp [xsch::sym_pins $sym]
    dict for {pin net} $conn {
        if {![dict exists $sp $pin]} { error "symbol $sym has no pin $pin" }
        lassign [dict get $sp $pin] ox oy
        lappend lines "C {lab_pin.sym} [fmt [expr {$px+$ox}]] [fmt [expr {$py+$oy}]] 0 [expr {$ox < 0 ? 0 : 1}] {name=l[incr ::xsch::nl] lab=$net}"
    }
    incr col
    if {$col >= 8} { set col 0; incr y 160 }
}

# a block pin: dir in|out|inout
proc xsch::pin {name dir} {
    variable lines; variable pins
    set sym [dict get {in ipin.sym out opin.sym inout iopin.sym} $dir]
    set n [llength $pins]
    lappend lines "C {$sym} -300 [expr {$n*40}] 0 0 {name=p[expr {$n+1}] lab=$name}"
    lappend pins $name $dir
}

proc xsch::text {t} {
    variable lines
    lappend lines "T {$t} -300 -200 0 0 0.4 0.4 {}"
}

proc xsch::code {name value} {
    variable lines
    set value [string map [list \{ \\\{ \} \\\}] $value]
    lappend lines "C {code_shown.sym} -700 0 0 0 {name=$name only_toplevel=false value=\"$value\"}"
}

proc xsch::write {path {comment ""}} {
    variable lines
    set fh [open $path w]
    puts $fh "v {xschem version=3.4.7 file_version=1.2}"
    puts $fh "G {}"
    puts $fh "K {}"
    puts $fh "V {}"
    puts $fh "S {}"
    puts $fh "E {}"
    if {$comment ne ""} { lappend lines "T {$comment} -300 -260 0 0 0.3 0.3 {}" }
    foreach l $lines { puts $fh $l }
    close $fh
}

# a box symbol for the block: inputs left, outputs and inouts right, in the order declared.
proc xsch::write_sym {path {extra_k ""}} {
    variable pins
    set left {}; set right {}
    foreach {n d} $pins { if {$d eq "in"} { lappend left $n } else { lappend right $n $d } }
    set h [expr {max([llength $left], [llength $right]/2) * 20 + 20}]
    set fh [open $path w]
    puts $fh "v {xschem version=3.4.7 file_version=1.2}"
    puts $fh "G {}"
    puts $fh "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n$extra_k}"
    puts $fh "V {}\nS {}\nE {}"
    puts $fh "L 4 -100 -10 100 -10 {}"
    puts $fh "L 4 -100 [expr {$h-10}] 100 [expr {$h-10}] {}"
    puts $fh "L 4 -100 -10 -100 [expr {$h-10}] {}"
    puts $fh "L 4 100 -10 100 [expr {$h-10}] {}"
    set i 0
    foreach n $left {
        set yy [expr {$i*20 + 10}]
        puts $fh "B 5 -122.5 [expr {$yy-2.5}] -117.5 [expr {$yy+2.5}] {name=$n dir=in}"
        puts $fh "L 7 -120 $yy -100 $yy {}"
        puts $fh "T {$n} -95 [expr {$yy-6}] 0 0 0.2 0.2 {}"
        incr i
    }
    set i 0
    foreach {n d} $right {
        set yy [expr {$i*20 + 10}]
        puts $fh "B 5 117.5 [expr {$yy-2.5}] 122.5 [expr {$yy+2.5}] {name=$n dir=$d}"
        puts $fh "L 7 100 $yy 120 $yy {}"
        puts $fh "T {$n} 95 [expr {$yy-6}] 0 1 0.2 0.2 {}"
        incr i
    }
    puts $fh "T {@symname} -95 [expr {$h-5}] 0 0 0.25 0.25 {}"
    puts $fh "T {@name} -95 -30 0 0 0.25 0.25 {}"
    close $fh
}

# attribute helpers: values from sizes
proc xsch::sz {name} { return "tcleval(\$::sz($name))" }
proc xsch::npn {name} {
    return "name=$name\nmodel=npn13G2\nspiceprefix=X\nNx=1"
}
proc xsch::res {name key} {
    global sz
    set dev $sz(${key}_dev)
    return "name=$name\nw=[xsch::sz ${key}_w]\nl=[xsch::sz ${key}_l]\nmodel=$dev\nbody=VSS\nspiceprefix=X\nb=0\nm=1"
}
proc xsch::cap {name key} {
    return "name=$name\nmodel=cap_cmim\nw=[xsch::sz ${key}_side]\nl=[xsch::sz ${key}_side]\nm=1\nspiceprefix=X"
}
proc xsch::mos {name type w l {m 1}} {
    return "name=$name\nl=$l\nw=$w\nng=1\nm=$m\nmodel=sg13_hv_$type\nspiceprefix=X"
}
