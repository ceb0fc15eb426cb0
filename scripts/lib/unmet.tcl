# unmet.tcl -- the one list of what is not met: every spec row that failed or was not measured in this run (with its
# figure, limit and condition), and every item of spec/brief_items.md that is open (not built, or not yet honest).
# tests/run.tcl prints it after the closing line of `make check`; tests/t_12_scope.tcl holds its inputs to the brief.
# Needs scripts/lib/spec.tcl (spec::load done by the caller).
namespace eval unmet {
    variable default [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] spec brief_items.md]
    variable cols {item brief kind status check note}
    # the runs whose rows count: the schematic (tests/t_50) and the R+C extraction (tests/t_55)
    variable tags {sch pex_rc}
}

# spec/brief_items.md -> list of dicts (keys: the columns, plus line). A malformed row is an error naming it.
proc unmet::items {{path ""}} {
    variable default; variable cols
    if {$path eq ""} { set path $default }
    if {![file readable $path]} { error "brief items file '$path' not found or not readable" }
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    set out {}; set inside 0; set n 0; set seen {}
    foreach line $lines {
        incr n
        set t [string trim $line]
        if {![string match |* $t]} { set inside 0; continue }
        set c [spec::cells $t]
        if {[regexp {^-+$} [lindex $c 0]]} continue
        if {!$inside} {
            if {$c ne $cols} { error "$path:$n: table header '[join $c |]' is not '[join $cols |]'" }
            set inside 1; continue
        }
        if {[llength $c] != [llength $cols]} { error "$path:$n: has [llength $c] columns, expected [llength $cols]" }
        set d [dict create line $n]
        foreach k $cols v $c { dict set d $k $v }
        set id [dict get $d item]
        if {![regexp {^[a-z][a-z0-9_]*$} $id]} { error "$path:$n: bad item name '$id'" }
        if {$id in $seen} { error "$path:$n: duplicate item '$id'" }
        lappend seen $id
        if {[dict get $d brief] eq ""} { error "$path:$n (item '$id'): the brief column is empty" }
        switch -- [dict get $d kind] {
            row {
                if {[dict get $d check] ni $::spec::rows} { error "$path:$n (item '$id'): '[dict get $d check]' is not a row of the spec table" }
            }
            build {
                set st [dict get $d status]
                if {$st ni {met open n/a}} { error "$path:$n (item '$id'): status '$st' is not met, open or n/a" }
                if {$st in {open n/a} && [dict get $d note] eq ""} { error "$path:$n (item '$id'): an $st item needs a note saying why" }
            }
            default { error "$path:$n (item '$id'): kind '[dict get $d kind]' is not row or build" }
        }
        lappend out $d
    }
    if {![llength $out]} { error "$path: no items table found" }
    return $out
}

# One line per unmet thing. rowsets: dict tag -> (dict row -> {status value_SI corner}) for the runs made; a tag of
# unmet::tags without a set counts as not run. items: unmet::items.
proc unmet::lines {rowsets items} {
    variable tags
    set out {}
    foreach row $::spec::rows {
        set u [spec::get $row unit]; set f $::spec::units($u)
        set lim "limit [spec::get $row op] [spec::get $row value] $u, brief [spec::get $row brief_op] [spec::get $row brief_value]"
        foreach tag $tags {
            set what [expr {$tag eq "sch" ? "schematic" : "R+C extraction"}]
            if {![dict exists $rowsets $tag]} {
                lappend out "row $row ($what): not measured in this run ($lim; [spec::get $row condition])"; continue
            }
            set rs [dict get $rowsets $tag]
            if {![dict exists $rs $row]} { lappend out "row $row ($what): not measured ($lim; [spec::get $row condition])"; continue }
            lassign [dict get $rs $row] st v c
            if {$st eq "PASS"} continue
            if {$st eq "NOTMEASURED"} { lappend out "row $row ($what): not measured ($lim; [spec::get $row condition])"; continue }
            set shown [expr {[env::num $v] ? "[format %.4g [expr {$v/$f}]] $u" : "no number"}]
            lappend out "row $row ($what): $st, measured $shown ($lim) at $c; condition: [spec::get $row condition]"
        }
    }
    foreach d $items {
        if {[dict get $d kind] ne "build" || [dict get $d status] ne "open"} continue
        lappend out "open [dict get $d item]: \"[dict get $d brief]\": [dict get $d note]"
    }
    return $out
}

# The printed list: "UNMET: none", or "UNMET (n):" and one indented line per thing.
proc unmet::text {lines} {
    if {![llength $lines]} { return "UNMET: none" }
    return "UNMET ([llength $lines]):\n  [join $lines "\n  "]"
}
