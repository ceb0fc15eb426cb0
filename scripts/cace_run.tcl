#!/usr/bin/env tclsh
# cace_run.tcl -- run CACE headless on vga_core and write the datasheet.
#   tclsh scripts/cace_run.tcl --set typ   ?--doc?   typical corner (make datasheet: --doc writes docs/vga_core_datasheet.md)
#   tclsh scripts/cace_run.tcl --set full  ?--doc?   every kit corner x -40/27/125 C (make datasheet-full)
#   tclsh scripts/cace_run.tcl --set short           typical corner, 7 VCTRL points, 3 MC samples (make cace-short)
#   tclsh scripts/cace_run.tcl --set SET --redoc      rewrite the datasheet from the last runs of SET (no simulation)
#   ?--jobs N?  CACE's parallel simulations (default: all cores)
# Steps: scripts/cace_gen.tcl writes the yaml of the set and the templates (from bench/tb_*.sch + bench/*.ctl);
# then two CACE passes, each a separate `cace` process:
#   schematic  -s schematic: every simulated parameter on CACE's xschem capture of xschem/vga_core.sch
#   rcx        -s rcx: the layout parameters (area, drc, lvs) and, for the set typ, every simulated parameter again
#              on the R+C extraction. CACE's rcx netlist is the project's own (`make pex`: Magic with the patched tech
#              of layout/tech; CACE's built-in extraction uses the stock kit tech, whose npn13G2 extraction is broken,
#              see the flow notes): it is copied to <netlist>/rcx/vga_core.spice, newer than the GDS, so CACE finds it
#              up to date and does not extract again.
# Then every live parameter must have produced numbers. Exit: 0 done (figures may fail their limits: the datasheet
# shows it), 1 the flow is broken (CACE error, a parameter without numbers, a broken yaml or template).
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts cace_gen.tcl]

proc readf {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc writef {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# every cace_post.out of a run (written by scripts/cace_post.tcl): list of {bench conds results notes}
proc collect {rundir} {
    set out {}
    foreach f [split [string trim [exec find $rundir -name cace_post.out]] \n] {
        if {$f eq ""} continue
        set c [dict create]; set r [dict create]; set n {}
        foreach l [split [readf $f] \n] {
            if {[regexp {^COND (\S+) (.*)$} $l -> k v]} { dict set c $k $v }
            if {[regexp {^RESULT (\S+) ?(.*)$} $l -> k v]} { dict set r $k $v }
            if {[regexp {^NOTE (.*)$} $l -> v]} { lappend n $v }
        }
        lappend out [list [dict get $c bench] $c $r $n]
    }
    return $out
}
proc cond_name {c} {
    foreach k {corner_hbt corner_mos corner_res corner_cap temperature} { if {![dict exists $c $k]} { return "?" } }
    env::corner_name [list [dict get $c corner_hbt] [dict get $c corner_mos] [dict get $c corner_res] [dict get $c corner_cap] [dict get $c temperature]]
}

proc fmt {v} { format %.4g $v }

# ---------------------------------------------------------------- the extracted netlist for CACE's rcx source
# The R+C netlist (layout/pex_wrap.tcl) is `.subckt vga_core` around the flattened `vga_core_rcflat`. A bench that
# probes an internal node of the core (tb_wake.sch: v(xdut.P), the input common-mode node) finds it one level
# deeper there (xdut.xrcflat.P). In CACE's copy such a node becomes a port of vga_core_rcflat, connected to a node of
# the same name in the wrapper: a renaming, no element added, the circuit is unchanged.
proc bench_probes {} {
    global root
    set n {}
    foreach f [glob -directory [file join $root bench] tb_*.sch] {
        foreach {- x} [regexp -all -inline {v\(xdut\.([A-Za-z0-9_]+)\)} [readf $f]] { if {$x ni $n} { lappend n $x } }
    }
    return $n
}
proc expose {t nodes} {
    set lines [split $t \n]
    set hw [lsearch -regexp -nocase $lines {^\.subckt\s+vga_core\s}]
    if {$hw < 0} { env::die "extracted netlist: no .subckt vga_core" }
    set ew [lsearch -start $hw -regexp -nocase $lines {^\.ends}]
    set xl [lsearch -regexp -nocase [lrange $lines $hw $ew] {^X\S+\s.*\svga_core_rcflat\s*$}]
    foreach n $nodes {
        set body [join [lrange $lines $hw $ew] \n]
        set tok "(^|\\s)${n}(\\s|\$)"
        if {[regexp -nocase -line "^X.*$tok" [regsub -all -line {^\.subckt\s+\S+} $body ""]]} continue   ;# a node of vga_core already
        if {$xl < 0} { env::die "extracted netlist: node $n of the benches (xdut.$n) is not in .subckt vga_core" }
        set xi [expr {$hw + $xl}]
        set hf [lsearch -regexp -nocase $lines {^\.subckt\s+vga_core_rcflat\s}]
        set ef [lsearch -start $hf -regexp -nocase $lines {^\.ends}]
        set ports [lrange [lindex $lines $hf] 2 end]
        set conn [lrange [lindex $lines $xi] 1 end-1]
        set i [lsearch -exact -nocase $ports $n]
        if {$i >= 0} {
            lset conn $i $n
        } else {
            if {![regexp -nocase -line "^X.*$tok" [join [lrange $lines [expr {$hf+1}] $ef] \n]]} {
                env::die "extracted netlist: node $n of the benches (xdut.$n) is not in vga_core_rcflat"
            }
            lset lines $hf "[lindex $lines $hf] $n"
            lappend conn $n
        }
        lset lines $xi "[lindex [lindex $lines $xi] 0] [join $conn { }] vga_core_rcflat"
    }
    return [join $lines \n]
}
proc prepare_rcx {} {
    global root
    foreach v {layout_dir lvs_ref pex_rc} { set $v [file join $root [set cacegen::$v]] }
    set gds [file join $layout_dir vga_core.gds]
    foreach {f what} [list $gds "make layout" $lvs_ref "make lvs" $pex_rc "make pex"] {
        if {![file exists $f]} { env::die "layout file $f missing ($what; cace/cace.mk runs it before CACE)" }
    }
    if {[file mtime $pex_rc] < [file mtime $gds]} { env::die "$pex_rc is older than the GDS (make pex)" }
    if {[file mtime $lvs_ref] < [file mtime $gds]} { env::die "$lvs_ref is older than the GDS (make lvs)" }
    set nd [env::build cace netlist rcx]
    set t [expose [readf $pex_rc] [bench_probes]]
    writef [file join $nd vga_core.spice] "* CACE's rcx netlist: $pex_rc (make pex), bench-probed nodes as ports (scripts/cace_run.tcl)\n$t"
    if {[cacegen::selft0]} { writef [file join $root [cacegen::selft0_rel rcx]] [cacegen::selft0_text [readf [file join $nd vga_core.spice]]] }
    # CACE's LVS-netlist step (`-s rcx` also refreshes <netlist>/layout) would extract with the stock tech: nothing
    # here uses that netlist (klayout_lvs extracts itself), so CACE's result is left as it is
    return $gds
}

# ---------------------------------------------------------------- CACE's summary.md
# result name -> {status min typ max} (values as CACE prints them, with units)
proc summary_rows {summary} {
    set d [dict create]
    foreach l [split $summary \n] {
        set c [lmap x [split [string trim $l |] |] {string trim [string map [list "\u200b" ""] $x]}]
        if {[llength $c] >= 10 && [lindex $c 2] ni {Result ""} && ![string match :* [lindex $c 2]]} {
            dict set d [lindex $c 2] [list [lindex [lindex $c 9] 0] [lindex $c 4] [lindex $c 6] [lindex $c 8]]
        }
    }
    return $d
}
proc cace_status {summary} {
    set d [dict create]
    dict for {k v} [summary_rows $summary] { dict set d $k [lindex $v 0] }
    return $d
}

# worst value of a spec row over the figures of one pass: {value margin status condition} or ""
proc worst {res row} {
    set b [spec::get $row bench]
    set best ""
    foreach x $res {
        lassign $x bb c r n
        if {$bb ne $b || ![dict exists $r $row]} continue
        set v [dict get $r $row]
        lassign [spec::judge $row $v] s m
        set cn [cond_name $c]
        if {$b eq "tran_wake" && [dict exists $c wake_gain]} { append cn [expr {[dict get $c wake_gain] ? " max gain" : " min gain"}] }
        if {$b eq "mc_offset" && [dict exists $c iterations]} { append cn ", [llength [split [dict get $c iterations] ,]] samples" }
        if {$best eq "" || $m < [lindex $best 1]} { set best [list $v $m $s "$cn[expr {[llength $n] ? " ([join $n {, }])" : ""}]"] }
    }
    return $best
}

# a CACE value as printed ("0.046 mm²", "0") -> SI number in the row's unit, or ""
proc cace_si {txt row} {
    if {![regexp {^([-+0-9.eE]+)\s*(\S*)$} $txt -> v u]} { return "" }
    set u [string map {mm² mm2 µ u} $u]
    if {$u eq ""} { return $v }
    if {![info exists ::spec::units($u)]} { return "" }
    return [expr {$v * $::spec::units($u)}]
}

# LVS discrepancies in the report of CACE's klayout_lvs run. CACE 2.13 counts `M(E B('...'))` entries of the .lvsdb;
# KLayout 0.30 writes a mismatch as cross-reference status codes instead (`X(tas TAS X`, `N(1 7 0)`, `D(1 5 W)` for
# a device whose parameters differ), so CACE reports 0 errors for netlists that do not match (tried: an rppd length
# changed in the reference netlist gives "Netlists don't match" and CACE's lvs_errors 0). The project counts every
# cross-reference entry whose status is not 1 (match), and at least 1 when KLayout says the netlists do not match.
# Returns {count cace_count verdict} or "" when the run left no report.
proc lvs_check {rundir} {
    set d [file join $rundir parameters lvs]
    set db [lindex [glob -nocomplain -directory $d *.lvsdb] 0]
    if {$db eq ""} { return "" }
    set t [readf $db]
    set cace [regexp -all {M\(E B\('[^\n]*'\)\)} $t]
    set z [string first "\nZ(" $t]
    set n 0
    if {$z >= 0} {
        foreach l [split [string range $t $z end] \n] {
            if {[regexp {^\s*[NPDX]\(\S+ \S+ ([^1\s)])\)?\s*$} $l]} { incr n }
        }
    }
    set log [file join $d klayout_stdout.out]
    set verdict [expr {![file exists $log] ? "no log" : ([string match {*Netlists don't match*} [readf $log]] ? "netlists don't match" :
        ([string match {*Congratulations! Netlists match*} [readf $log]] ? "netlists match" : "no verdict"))}]
    if {$verdict ne "netlists match" && $n == 0} { set n 1 }
    return [list $n $cace $verdict]
}

# the layout cross-check: what the project's own make targets wrote (if they ran)
proc layout_crosscheck {} {
    global root
    set d [file join $root $cacegen::layout_dir]
    set out {}
    set gds [file join $d vga_core.gds]
    if {![file exists $gds]} { return {} }
    set t0 [file mtime $gds]
    set f [file join $d magic.log]
    if {[file exists $f] && [regexp -line {^CORE-AREA .*$} [readf $f] l]} { lappend out "`make layout` (Magic, run_core.tcl): `$l`" }
    set db [lmap x [glob -nocomplain -directory [file join $d drc] *.lyrdb] {expr {[file mtime $x] >= $t0 ? $x : [continue]}}]
    if {[llength $db]} {
        set n 0; foreach x $db { incr n [regexp -all {<item>} [readf $x]] }
        lappend out "`make drc` (kit run_drc.py: every table, antenna, extra rules; no density): $n marker(s) in [llength $db] report(s)"
    }
    set f [file join $d lvs.log]
    if {[file exists $f] && [file mtime $f] >= $t0} {
        lappend out "`make lvs` (kit run_lvs.py, deep): [expr {[string match {*Congratulations! Netlists match*} [readf $f]] ? "netlists match" : "NO MATCH"}]"
    }
    return $out
}

# the design the run saw: git commit, and whether design/ or xschem/ differ from it
proc design_state {} {
    global root
    if {[catch {exec git -C $root rev-parse --short HEAD} h]} { return "not a git checkout" }
    set dirty [expr {[catch {exec git -C $root status --porcelain -- design xschem bench spec layout} st] ? "?" : [string trim $st]}]
    return "git $h[expr {$dirty eq "" ? "" : ", with uncommitted changes in design/, xschem/, bench/, spec/ or layout/"}]"
}

# The block as a user places it: pins (from the core's symbol and its LEF, which the views tests hold against the
# layout), the layout picture, and how to instantiate it (symbol, LEF, model). Read from the committed views.
proc block_section {} {
    set root $::env::root
    set L [list "" "## The block" ""]
    set sym [file join $root xschem vga_core.sym]
    set lef [file join $root views vga_core.lef]
    set use {}; set layer {}; set size ""
    if {[file readable $lef]} {
        set pin ""
        foreach line [split [readf $lef] \n] {
            if {[regexp {^\s*SIZE (\S+) BY (\S+)} $line -> w h]} { set size "$w x $h um" }
            if {[regexp {^\s*PIN (\S+)} $line -> pin]} continue
            if {$pin ne "" && [regexp {^\s*USE (\S+)} $line -> u]} { dict set use $pin [string tolower $u] }
            if {$pin ne "" && [regexp {^\s*LAYER (\S+)} $line -> ly] && ![dict exists $layer $pin]} { dict set layer $pin $ly }
            if {[regexp {^\s*END (\S+)} $line -> e] && $e eq $pin} { set pin "" }
        }
    }
    set what {inp "signal input, + (50 ohm to the internal common mode; DC-couple or AC-couple)" inn "signal input, -"
              vctrl "gain control, 1.2..2.4 V (linear in dB)" en "enable, 3.3 V logic (low: every bias current off)"
              outp "signal output, + (DC-coupled; common mode set by the TIS loads)" outn "signal output, -" VDD "supply 3.3 V" VSS "ground, core guard ring"}
    lappend L "| pin | direction (symbol) | use (LEF) | LEF layer | function |" "|-----|-----|-----|-----|-----|"
    if {[file readable $sym]} {
        foreach line [split [readf $sym] \n] {
            if {[regexp {^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir=(\S+)\}} $line -> n d]} {
                lappend L "| $n | $d | [expr {[dict exists $use $n] ? [dict get $use $n] : "-"}] | [expr {[dict exists $layer $n] ? [dict get $layer $n] : "-"}] | [expr {[dict exists $what $n] ? [dict get $what $n] : ""}] |"
            }
        }
    }
    lappend L "" "Layout (`make layout-png`)[expr {$size eq "" ? "" : ", $size (LEF SIZE)"}]; its DRC and LVS figures are the drc and lvs rows above:" ""
    lappend L "!\[vga_core layout\](vga_core_layout.png)" ""
    lappend L "How to instantiate it:" ""
    lappend L "* schematic: place `xschem/vga_core.sym` (the project's benches `bench/tb_*.sch` do);"
    lappend L "* layout / place and route: `views/vga_core.lef` (pins on their metal, power/ground use, obstructions);"
    lappend L "* simulation without the transistors: the Verilog-A model `views/vga_core.va` (OpenVAF: `make views`) with the"
    lappend L "  parameter file `views/vga_core_model.spice`, a drop-in `.subckt vga_core` fitted to the R+C extraction"
    lappend L "  (`make views-fit`; `views/README.md`)."
    return $L
}

proc datasheet {set passes cacever} {
    global root
    # passes: list of {source rundir wall}
    set name [expr {$set eq "typ" ? "vga_core_datasheet" : "vga_core_datasheet_$set"}]
    set R [dict create]; set S [dict create]; set W [dict create]; set D [dict create]
    foreach p $passes {
        lassign $p src rundir wall
        dict set D $src $rundir
        dict set R $src [collect $rundir]
        dict set S $src [summary_rows [readf [file join $rundir summary.md]]]
        dict set W $src $wall
    }
    set srcs [lmap p $passes {lindex $p 0}]
    set sh 0
    foreach src $srcs { foreach x [dict get $R $src] { if {[llength [lindex $x 3]]} { incr sh } } }
    set L {}
    lappend L "# vga_core datasheet[expr {$set eq "typ" ? "" : " ($set set)"}]" ""
    lappend L "Generated by `make [dict get {typ datasheet full datasheet-full short cace-short} $set]` (scripts/cace_run.tcl) from CACE runs; do not edit."
    lappend L "Limits come from `spec/vga_core_spec.md` through `cace/vga_core.yaml` (scripts/cace_gen.tcl); the benches are the"
    lappend L "project's own `bench/tb_*.sch` and `bench/*.ctl` (see `cace/README.md`)." ""
    lappend L "* CACE $cacever, [expr {[regexp {ngspice-\S+} [exec ngspice -v] v] ? $v : "ngspice"}], xschem [expr {![catch {exec xschem -v 2>@1} xv] && [regexp {XSCHEM V(\S+)} $xv -> xver] ? $xver : "?"}], KLayout [expr {![catch {exec klayout -v} kv] ? [lindex $kv end] : "?"}], Magic [expr {![catch {exec magic -dnull -noconsole --version} mv] ? [string trim $mv] : "?"}], kit `\$PDK_ROOT/ihp-sg13g2`"
    lappend L "* netlists: **schematic** = CACE's xschem capture of `xschem/vga_core.sch`; **extracted R+C** = the project's Magic R+C extraction (`make pex`, `build/layout/core/vga_core_pex_rc.spice`), CACE source `rcx`"
    set temps [join [lmap k {temp_min temp_typ temp_max} {spec::cond $k}] ", "]
    set ncs [expr {[llength $::env::corners(hbt)]*[llength $::env::corners(mos)]*[llength $::env::corners(res)]*[llength $::env::corners(cap)]*3}]
    set cs [expr {$set eq "full" ? "every section of cornerHBT ([join $::env::corners(hbt) /]), cornerMOShv ([join $::env::corners(mos) /]), cornerRES ([join $::env::corners(res) /]) and cornerCAP ([join $::env::corners(cap) /]) at $temps C: $ncs condition sets per parameter" : "typical: [lrange [lindex [spec::corners] 0] 0 3], [lindex [spec::corners] 0 4] C"}]
    lappend L "* corners: $cs"
    set npts [expr {int([spec::cond [expr {$set eq "short" ? "cace_short_points" : "vctrl_points"}]])}]
    set nmc [expr {int([spec::cond [expr {$set eq "short" ? "cace_short_mc" : "mc_samples_ci"}]])}]
    lappend L "* conditions: VDD [spec::cond vdd] V, VCTRL [spec::cond vctrl_min]..[spec::cond vctrl_max] V in $npts settings, source 2 x [spec::cond rsrc] ohm, load [format %g [expr {[spec::cond cload]/1e-15}]] fF per side; wake-up at [expr {$set eq "short" ? "maximum gain" : "minimum and maximum gain"}]; Monte Carlo: $nmc samples, seeds 1..$nmc, kit *_mismatch sections"
    lappend L "* wall time of the CACE passes: [join [lmap s $srcs {string cat "$s [dict get $W $s] s"}] {, }]"
    set ds {}
    foreach p $passes {
        set f [file join [lindex $p 1] thistle_pass.txt]
        if {[file exists $f] && [regexp -line {^design (.*)$} [readf $f] -> d]} { lappend ds "[lindex $p 0]: [file tail [lindex $p 1]], $d" }
    }
    if {[llength $ds]} { lappend L "* design state of the runs: [join $ds {; }]" }
    if {[cacegen::selft0]} { lappend L "* every npn13G2 runs with its self-heating network off (selft=0), as the project's runner (bench::prepare) does" }
    if {$sh} { lappend L "* $sh run(s) converged only with the npn13G2 self-heating network off (as the project's runner does)" }
    set col [dict create schematic schematic rcx "extracted R+C"]
    lappend L "" "## Figures against the specification" ""
    set h "| row | figure | brief | limit |"; set u "|-----|--------|-------|-------|"
    foreach s $srcs { append h " [dict get $col $s] | margin | CACE |"; append u "------|------|------|" }
    lappend L "$h worst condition |" "$u-----------------|"
    foreach row [concat $::spec::rows {drc lvs}] {
        if {$row in {drc lvs}} {
            set fig [dict get $cacegen::layout_params $row display]; set br "clean"; set li "0 errors"; set b layout; set rn ${row}_errors
        } else {
            set b [spec::get $row bench]; set un [spec::get $row unit]; set f $::spec::units($un)
            set fig [spec::get $row figure]; set br "[spec::get $row brief_op] [spec::get $row brief_value] $un"; set li "[spec::get $row op] [spec::get $row value] $un"; set rn $row
        }
        set line "| $row | $fig | $br | $li |"; set wc {}
        foreach s $srcs {
            set st [dict get $S $s]
            set cst [expr {[dict exists $st $rn] ? [lindex [dict get $st $rn] 0] : ""}]
            if {$b eq "layout"} {
                if {$s eq "schematic"} { append line " layout figure | | |"; continue }
                set txt [expr {[dict exists $st $rn] ? [lindex [dict get $st $rn] 3] : ""}]
                set v [cace_si $txt $row]
                if {$row eq "lvs" && [set lc [lvs_check [dict get $D $s]]] ne ""} {
                    # the project's count of CACE's own LVS report (see lvs_check); CACE's count beside it
                    lassign $lc v cc verdict
                    set cst "[expr {$v == 0 ? "Pass" : "Fail"}] (CACE: $cst, counted $cc)"
                    append line " $v | [expr {-$v}] | $cst |"
                    lappend wc "$s: KLayout: $verdict"
                    continue
                }
                if {$v eq "" || $cst ni {Pass Fail}} { append line " [expr {$cst eq "" ? "not run" : "no number"}] | | $cst |"; continue }
                if {$row in {drc lvs}} {
                    append line " [expr {int($v)}] | [expr {-int($v)}] | $cst |"
                } else {
                    lassign [spec::judge $row $v] - m
                    append line " [fmt [expr {$v/$f}]] $un | [format %+.3g $m] | $cst |"
                }
                lappend wc "$s: layout (Magic bbox / kit deck)"
                continue
            }
            set w [worst [dict get $R $s] $row]
            if {$w eq ""} { append line " [expr {$cst eq "" ? "not run in this set" : "no number"}] | | $cst |"; continue }
            lassign $w v m - cn
            append line " [fmt [expr {$v/$f}]] $un | [format %+.3g $m] | $cst |"
            lappend wc "$s: $cn"
        }
        lappend L "$line [join $wc {; }] |"
    }
    lappend L "" "Values are the worst over all condition sets (least margin), in the row's unit. \"CACE\" is CACE's own pass/fail of the"
    lappend L "same limit (CACE has no strict limit: `vce_max < 1.5 V` is checked by CACE as <= 1.5 V; \`scripts/spec_check.tcl\` keeps the"
    lappend L "strict one). The layout figures are CACE's own tools on the GDS of `make layout`: `magic_area` (bounding box),"
    lappend L "`klayout_drc` (the kit's ihp-sg13g2.drc, its default table set: no density, no antenna) and `klayout_lvs` (the kit's"
    lappend L "sg13g2.lvs, deep, against the project's LVS reference netlist of `make lvs`)."
    set xc [layout_crosscheck]
    if {[llength $xc]} {
        lappend L "" "Layout cross-check, the project's own sign-off targets (last run in build/):" ""
        foreach x $xc { lappend L "* $x" }
    }
    lappend L {*}[block_section]
    lappend L "" "## Plots ([expr {$set eq "full" ? "none in the all-corner run" : "typical corner"}])" ""
    set pdir [file join $root docs $name]
    file delete -force $pdir
    set n 0
    foreach p $passes {
        lassign $p src rundir
        foreach png [lsort [glob -nocomplain -directory $rundir -types f parameters/*/*.png]] {
            file mkdir $pdir
            set tgt "[expr {$src eq "schematic" ? "" : "${src}_"}][file tail $png]"
            file copy -force $png [file join $pdir $tgt]
            lappend L "!\[[file rootname $tgt] ([dict get $col $src])\]($name/$tgt)" ""
            incr n
        }
    }
    if {!$n} { lappend L "No plots in this run (the all-corner run draws none: 405 curves per plot say nothing); see docs/vga_core_datasheet.md." "" }
    foreach p $passes {
        lassign $p src rundir
        lappend L "## CACE summary, [dict get $col $src] (verbatim)" ""
        lappend L [regsub {^# } [string trim [readf [file join $rundir summary.md]]] {### }] ""
    }
    writef [file join $root docs $name.md] [join $L \n]
    return [file join docs $name.md]
}

# sourced as a library (tests): procs only
if {[info exists ::cace_run_lib]} return

# one CACE process; returns {exitcode rundir wall}
proc cace_pass {cace yaml source runs jobs extra log} {
    set args [list $yaml -s $source --no-progress-bar --run-path $runs --max-runs 3 {*}$extra]
    if {$jobs ne ""} { lappend args -j $jobs }
    set t0 [clock milliseconds]
    set rc [catch {exec $cace {*}$args > $log 2>@1} msg opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    set wall [expr {([clock milliseconds] - $t0) / 1000}]
    set rundir [lindex [lsort [glob -nocomplain -directory $runs -types d RUN_*]] end]
    if {$rundir eq "" || ![file exists [file join $rundir summary.md]]} { env::die "CACE ($source) wrote no summary (exit $code); see $log" }
    writef [file join $rundir thistle_pass.txt] "exit $code\nwall $wall\ndesign [design_state]\n"
    return [list $code $rundir $wall]
}

env::main {
    env::kit
    spec::load
    set set ""; set doc 0; set jobs ""
    for {set i 0} {$i < [llength $argv]} {incr i} {
        switch -- [lindex $argv $i] {
            --set { set set [lindex $argv [incr i]] }
            --doc { set doc 1 }
            --jobs { set jobs [lindex $argv [incr i]] }
            --redoc { set redoc 1 }
            default { env::die "unknown option '[lindex $argv $i]' (--set typ|short|full, --doc, --redoc, --jobs N)" }
        }
    }
    if {$set ni $cacegen::sets} { env::die "--set must be one of: $cacegen::sets" }
    if {[info exists redoc]} {
        # rewrite the datasheet from the last runs of the set (no simulation): after a change of the writer only
        set done {}
        foreach src {schematic rcx} {
            set rd [lindex [lsort [glob -nocomplain -directory [file join $root build cace runs $set-$src] -types d RUN_*]] end]
            if {$rd eq "" || ![file exists [file join $rd summary.md]]} continue
            set w [expr {[file exists [file join $rd thistle_pass.txt]] && [regexp -line {^wall (\d+)} [readf [file join $rd thistle_pass.txt]] -> w] ? $w : "?"}]
            lappend done [list $src $rd $w]
        }
        if {![llength $done]} { env::die "no CACE run of set $set to write a datasheet from" }
        puts "wrote [datasheet $set $done [lindex [exec [file join $root .venv bin cace] --version] end]]"
        exit 0
    }
    if {$jobs ne ""} { set ::env(CACE_JOBS) $jobs }
    set cace [file join $root .venv bin cace]
    if {![file executable $cace]} { env::die "CACE not installed: $cace missing (make venv)" }
    set cacever [lindex [exec $cace --version] end]
    # consistency first: a yaml that does not match spec/, or a template that is not its bench, stops here
    set e [cacegen::check]
    if {[llength $e]} { env::die "cace consistency: [join $e {; }]" }
    set yaml [cacegen::write_yaml $set]
    if {[cacegen::selft0]} {
        # the DUT netlist with selft=0 (see cacegen::selft0): the same xschem capture CACE makes (xschem/xschemrc,
        # top_is_subckt), then every npn13G2 instance gets selft=0; cace_post.tcl compares it with CACE's capture
        set nd [env::build cace netlist schematic]
        set here [pwd]; cd [file join $root xschem]
        set rc [catch {exec xschem -n -s -r -x -q --tcl "set top_is_subckt 1" -o $nd -N vga_core_capture.spice vga_core.sch 2>@1} msg]
        cd $here
        set cap [file join $nd vga_core_capture.spice]
        if {$rc || ![file exists $cap]} { env::die "xschem could not capture xschem/vga_core.sch: [string range $msg 0 200]" }
        writef [file join $root [cacegen::selft0_rel]] [cacegen::selft0_text [readf $cap]]
    }
    set layout [cacegen::live layout]
    if {$layout} { prepare_rcx }
    cacegen::write_templates
    set skipped [cacegen::skipped]
    set lay [dict keys $cacegen::layout_params]; set lay [linsert $lay 0 area]
    set sim [lmap p [cacegen::param_names] {expr {$p in $skipped || $p in $lay ? [continue] : $p}}]
    # CACE runs `ngspice` from PATH. No wall-clock limit: like bench::run, every run ends by ngspice's own counts
    # (iteration limits and the time-step floor, see env::ngspice); the control scripts set num_threads=1.
    if {[lindex [auto_execok ngspice] 0] eq ""} { env::die "ngspice not found on PATH" }
    # passes: {source parameters}; run folders build/cace/runs/<set>-<source> (the depth the LVS path in the yaml needs)
    set passes [list [list schematic $sim]]
    if {$layout} { lappend passes [list rcx [expr {$set eq "typ" ? [concat $sim $lay] : $lay}]] }
    set done {}; set bad {}; set codes {}
    foreach ps $passes {
        lassign $ps src params
        set runs [file join $root build cace runs $set-$src]
        set log [file join [env::build cace] cace_${set}_$src.log]
        puts "cace $cacever ($src): [file tail $yaml], parameters: [join $params { }][expr {[llength $skipped] ? "; placeholders skipped: [join $skipped { }]" : ""}] (log: $log)"
        lassign [cace_pass $cace $yaml $src $runs $jobs [list -p {*}$params] $log] code rundir wall
        set st [cace_status [readf [file join $rundir summary.md]]]
        foreach p $params {
            set rows [expr {[dict exists $cacegen::benches $p] ? [cacegen::rows_of $p] : ($p eq "area" ? "area" : "${p}_errors")}]
            foreach r $rows {
                set s [expr {[dict exists $st $r] ? [dict get $st $r] : "missing"}]
                if {$s ni {Pass Fail}} { lappend bad "$src $r: $s" }
            }
        }
        if {"lvs" in $params} {
            lassign [lvs_check $rundir] n cc verdict
            if {$n eq ""} { lappend bad "$src lvs: no report" } else {
                puts "LVS (CACE's klayout_lvs run, report read by scripts/cace_run.tcl): $verdict, $n discrepancies (CACE 2.13 counted $cc)"
                if {$n > 0} { set lvsfail 1 }
            }
        }
        puts [string trim [readf [file join $rundir summary.md]]]
        puts "CACE ($src) exit $code, wall time $wall s, run folder $rundir"
        lappend done [list $src $rundir $wall]; lappend codes $code
    }
    if {$doc} { puts "wrote [datasheet $set $done $cacever]" }
    set broken [lmap c $codes {expr {$c in {0 2} ? [continue] : $c}}]
    if {[llength $bad] || [llength $broken]} {
        env::die "CACE flow broken (exit [join $codes /]): [expr {[llength $bad] ? [join $bad {, }] : "see the logs in [env::build cace]"}]"
    }
    if {2 in $codes || [info exists lvsfail]} { puts "note: some figures fail their limits (see the table); the flow itself ran" }
}
