# flat.tcl -- flatten a hierarchical SPICE netlist (as xschem writes it) into leaf instances with the node names
# ngspice gives them (xdut.xhcs.e2p), so that per-device terminal voltages can be read from `print all`.
namespace eval flat {
    variable subckts
}

proc flat::parse {file} {
    variable subckts
    array unset subckts
    set txt [flat::read_inc $file]
    # join continuation lines
    regsub -all {\n\+} $txt { } txt
    set cur ""
    set top {}
    foreach line [split $txt \n] {
        set l [string trim $line]
        if {$l eq "" || [string match {\**} $l]} continue
        set t [split [regsub -all {\s+} $l " "] " "]
        set kw [string tolower [lindex $t 0]]
        if {$kw eq ".subckt"} { set cur [string tolower [lindex $t 1]]; set subckts($cur,ports) [lmap x [lrange $t 2 end] {string tolower $x}]; set subckts($cur,inst) {}; continue }
        if {$kw eq ".ends"} { set cur ""; continue }
        if {[string match .* $kw]} continue
        if {[string match x* $kw]} {
            # X name nodes... model params: the model is the last token without '='
            set toks [lmap x $t {string tolower $x}]
            set nodes {}; set model ""
            foreach tk [lrange $toks 1 end] { if {[string first = $tk] >= 0} break; lappend nodes $tk }
            set model [lindex $nodes end]; set nodes [lrange $nodes 0 end-1]
            set rec [list [lindex $toks 0] $model $nodes]
            if {$cur eq ""} { lappend top $rec } else { lappend subckts($cur,inst) $rec }
        }
    }
    return $top
}

# leaves of a given model: list of {path nodes}, nodes in ngspice global names
proc flat::leaves {top model} {
    variable subckts
    set out {}
    foreach rec $top { flat::walk $rec "" {} $model out }
    return $out
}
proc flat::walk {rec prefix map model outvar} {
    variable subckts
    upvar 1 $outvar out
    lassign $rec name m nodes
    set gn [lmap n $nodes {flat::gname $n $prefix $map}]
    if {$m eq $model} { lappend out [list "$prefix$name" $gn]; return }
    if {![info exists subckts($m,ports)]} return
    set sub [dict create]
    foreach p $subckts($m,ports) n $gn { dict set sub $p $n }
    foreach r $subckts($m,inst) { flat::walk $r "$prefix$name." $sub $model out }
}
proc flat::gname {n prefix map} {
    if {$n eq "0" || $n eq "gnd"} { return 0 }
    if {[dict exists $map $n]} { return [dict get $map $n] }
    return "$prefix$n"
}

# text of a netlist with its .include files in place (paths relative to the including file; unreadable ones skipped)
proc flat::read_inc {file {depth 0}} {
    set fh [open $file]; set txt [read $fh]; close $fh
    if {$depth > 4} { return $txt }
    set out {}
    foreach line [split $txt \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> f]} {
            if {[file pathtype $f] ne "absolute"} { set f [file join [file dirname $file] $f] }
            if {[file readable $f] && [string match *.spice $f]} { lappend out [flat::read_inc $f [expr {$depth+1}]]; continue }
        }
        lappend out $line
    }
    return [join $out \n]
}
