# spec.tcl -- the one reader of spec/vga_core_spec.md.
# Every checker calls spec::load; a malformed row is an error that names the file, line and row.
namespace eval spec {
    variable rows  {}      ;# ordered list of row names
    variable row           ;# row(name,field)
    variable cond          ;# cond(name) -> value in SI (or C for temperatures)
    variable condunit
    variable file ""
    variable default [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] spec vga_core_spec.md]
    # unit -> factor to SI
    variable units
    array set units {
        dB 1  GHz 1e9  MHz 1e6  kHz 1e3  Hz 1  nV/rtHz 1e-9  mV 1e-3  V 1  mA 1e-3  uA 1e-6  A 1
        us 1e-6  ns 1e-9  s 1  mm2 1e-6  um2 1e-12  ohm 1  kohm 1e3  fF 1e-15  pF 1e-12  C 1  1 1
    }
    variable rowcols {name figure brief limit unit condition bench reason}
    variable condcols {name value unit meaning}
    variable cornercols {corner hbt mos res cap temp}
    variable corners {}    ;# ordered list of {name {hbt mos res cap temp}}: the CI corners
}

proc spec::fail {msg} {
    return -code error -errorcode {SPEC MALFORMED} $msg
}

# Split one markdown table line into trimmed cells.
proc spec::cells {line} {
    set l [string trim $line]
    set l [string range $l 1 end-1]
    set out {}
    foreach c [split $l |] { lappend out [string trim $c] }
    return $out
}

# "OP VALUE" -> {op value}; error naming the row if malformed.
proc spec::parse_limit {txt where} {
    if {![regexp {^(>=|<=|<|>)\s*(\S+)$} $txt -> op val]} {
        spec::fail "$where: limit '$txt' is not of the form 'OP VALUE' (OP one of >= <= < >)"
    }
    if {![string is double -strict $val]} {
        spec::fail "$where: limit value '$val' is not numeric"
    }
    return [list $op $val]
}

proc spec::load {{path ""}} {
    variable rows; variable row; variable cond; variable condunit; variable file
    variable units; variable rowcols; variable condcols; variable cornercols; variable corners
    if {$path eq ""} {
        variable default
        set path $default
        if {[info exists ::env(SPEC_FILE)] && $::env(SPEC_FILE) ne ""} { set path $::env(SPEC_FILE) }
    }
    if {![file readable $path]} { spec::fail "spec file '$path' not found or not readable" }
    set file $path
    set rows {}; set corners {}; array unset row; array unset cond; array unset condunit
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    set mode none; set n 0
    foreach line $lines {
        incr n
        set t [string trim $line]
        if {![string match |* $t]} { set mode none; continue }
        set c [spec::cells $t]
        if {[regexp {^-+$} [lindex $c 0]]} { continue }
        if {$mode eq "none"} {
            if {$c eq $rowcols} { set mode rows; continue }
            if {$c eq $condcols} { set mode cond; continue }
            if {$c eq $cornercols} { set mode corners; continue }
            spec::fail "$path:$n: table header '[join $c |]' is neither the figures, the conditions nor the CI corners header"
        }
        if {$mode eq "rows"} {
            set name [lindex $c 0]
            set where "$path:$n (row '$name')"
            if {[llength $c] != [llength $rowcols]} {
                spec::fail "$where: has [llength $c] columns, expected [llength $rowcols] ([join $rowcols {, }])"
            }
            if {![regexp {^[a-z][a-z0-9_]*$} $name]} { spec::fail "$where: bad row name" }
            if {$name in $rows} { spec::fail "$where: duplicate row name" }
            foreach k $rowcols v $c { set rec($k) $v }
            foreach k {figure unit condition bench} {
                if {$rec($k) eq ""} { spec::fail "$where: column '$k' is empty" }
            }
            if {![info exists units($rec(unit))]} {
                spec::fail "$where: unknown unit '$rec(unit)' (known: [lsort [array names units]])"
            }
            lassign [spec::parse_limit $rec(brief) "$where brief"] bop bval
            lassign [spec::parse_limit $rec(limit) "$where limit"] lop lval
            # a limit equals the brief's figure or is stricter; an eased limit is refused whatever the reason says
            set bsense [expr {$bop in {>= >} ? "min" : "max"}]
            set lsense [expr {$lop in {>= >} ? "min" : "max"}]
            if {$bsense ne $lsense} { spec::fail "$where: limit '$rec(limit)' bounds the other side of the brief's figure '$rec(brief)'" }
            if {($bsense eq "min" && ($lval < $bval || ($lval == $bval && $bop eq ">" && $lop eq ">=")))
                || ($bsense eq "max" && ($lval > $bval || ($lval == $bval && $bop eq "<" && $lop eq "<=")))} {
                spec::fail "$where: limit '$rec(limit)' is looser than the brief's figure '$rec(brief)': a limit may be stricter, never eased"
            }
            if {($bop ne $lop || $bval != $lval) && $rec(reason) eq ""} {
                spec::fail "$where: limit differs from the brief's figure but the reason column is empty"
            }
            if {$bop eq $lop && $bval == $lval && $rec(reason) ne ""} {
                spec::fail "$where: reason given but the limit equals the brief's figure"
            }
            lappend rows $name
            foreach k $rowcols { set row($name,$k) $rec($k) }
            set row($name,op) $lop
            set row($name,value) $lval
            set row($name,si) [expr {$lval * $units($rec(unit))}]
            set row($name,brief_op) $bop
            set row($name,brief_value) $bval
        } elseif {$mode eq "corners"} {
            set name [lindex $c 0]
            set where "$path:$n (CI corner '$name')"
            if {[llength $c] != [llength $cornercols]} { spec::fail "$where: has [llength $c] columns, expected [llength $cornercols]" }
            if {$name in [lmap x $corners {lindex $x 0}]} { spec::fail "$where: duplicate corner name" }
            lassign $c - h m r cp tc
            foreach {k v} [list hbt $h mos $m res $r cap $cp] {
                if {![regexp "^${k}_\\w+\$" $v]} { spec::fail "$where: $k corner '$v' is not a section name of the kit's $k corner library" }
            }
            if {![string is double -strict $tc]} { spec::fail "$where: temperature '$tc' is not numeric" }
            lappend corners [list $name [list $h $m $r $cp $tc]]
        } else {
            lassign $c name value unit meaning
            set where "$path:$n (condition '$name')"
            if {[llength $c] != 4} { spec::fail "$where: has [llength $c] columns, expected 4" }
            if {![string is double -strict $value]} { spec::fail "$where: value '$value' is not numeric" }
            if {![info exists units($unit)]} { spec::fail "$where: unknown unit '$unit'" }
            set cond($name) [expr {$value * $units($unit)}]
            set condunit($name) $unit
        }
    }
    if {[llength $rows] == 0} { spec::fail "$path: no figures table found" }
    if {[llength $corners] == 0} { spec::fail "$path: no CI corners table found" }
    return $rows
}

proc spec::get {name field} {
    variable row
    if {![info exists row($name,$field)]} { spec::fail "spec row '$name' field '$field' does not exist" }
    return $row($name,$field)
}

# The CI corners as {hbt mos res cap temp} lists, in the table's order; `name` picks one by its name.
proc spec::corners {{name ""}} {
    variable corners
    if {$name eq ""} { return [lmap x $corners {lindex $x 1}] }
    foreach x $corners { if {[lindex $x 0] eq $name} { return [list [lindex $x 1]] } }
    spec::fail "no CI corner named '$name' (known: [join [lmap x $corners {lindex $x 0}] {, }])"
}
proc spec::corner_names {} { variable corners; lmap x $corners {lindex $x 0} }

proc spec::cond {name} {
    variable cond
    if {![info exists cond($name)]} { spec::fail "spec condition '$name' does not exist" }
    return $cond($name)
}

# Hold a measured value (SI units) against a row. Returns {PASS|FAIL margin_in_row_units value_in_row_units}.
# A missing figure ("" or no argument), text, nan, inf or any other non-finite value is FAIL with the margin -Inf
# (the worst there is: `worst` in scripts/spec_check.tcl picks it, `format %+.3g` prints it as -inf) and the value
# as it was given: a figure that is not a finite number can never pass, whichever way the row's limit points.
proc spec::judge {name {si ""}} {
    variable row; variable units
    if {![info exists row($name,op)]} { spec::fail "spec row '$name' does not exist" }
    set f $units($row($name,unit))
    # finite decimal number only (Tcl's `string is double` takes nan and inf; expr would compare them as text)
    if {![regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $si]} { return [list FAIL -Inf $si] }
    set v [expr {double($si) / $f}]
    # a literal too large for a double (1e999) reads as inf
    if {!(abs($v) < 1e308)} { return [list FAIL -Inf $si] }
    set lim $row($name,value)
    switch -- $row($name,op) {
        >= { set ok [expr {$v >= $lim}]; set m [expr {$v - $lim}] }
        >  { set ok [expr {$v >  $lim}]; set m [expr {$v - $lim}] }
        <= { set ok [expr {$v <= $lim}]; set m [expr {$lim - $v}] }
        <  { set ok [expr {$v <  $lim}]; set m [expr {$lim - $v}] }
        default { spec::fail "spec row '$name': unknown operator '$row($name,op)'" }
    }
    return [list [expr {$ok ? "PASS" : "FAIL"}] $m $v]
}
