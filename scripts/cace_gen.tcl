#!/usr/bin/env tclsh
# cace_gen.tcl -- the CACE datasheet of vga_core, generated from spec/vga_core_spec.md (read through spec::load)
# so that every limit has one source, and the CACE templates, generated from the project's own benches.
#
#   tclsh scripts/cace_gen.tcl                  write cace/vga_core.yaml (all kit corners x -40/27/125 C; committed)
#   tclsh scripts/cace_gen.tcl --set typ|short|full
#                                               also write build/cace/vga_core_<set>.yaml (run variants)
#   tclsh scripts/cace_gen.tcl --templates      write build/cace/templates/cace_<bench>.sch from bench/tb_*.sch
#   tclsh scripts/cace_gen.tcl --check          consistency test (no simulation): see cacegen::check
#
# Templates. CACE wants xschem .sch templates with CACE\{name\} fields. Each template is written at run time into
# build/ (git-ignored) from bench/tb_<tb>.sch: the one element `.include bench.inc` is replaced by a code block
# that holds what scripts/lib/bench.tcl (bench::inc, called here) would write into bench.inc, with the corner,
# temperature and test conditions turned into CACE fields, and `.include CACE\{root\}/bench/<name>.ctl`, the
# project's own control script, by absolute path. A last control block writes the small result file CACE waits
# for; the figures come from the ctl's ROW/RES lines on ngspice's stdout, read by cace/scripts/thistle_post.py,
# which calls scripts/cace_post.tcl. Nothing of tb or ctl is copied into the repository, so nothing can drift.
set ::cace_root [file dirname [file dirname [file normalize [info script]]]]
foreach f {env spec bench} { source [file join $::cace_root scripts lib $f.tcl] }

namespace eval cacegen {
    variable root $::cace_root
    # bench name (spec column "bench") -> test bench (bench/tb_<tb>.sch) and kind
    #   kind: ngspice (a ctl in bench/), mc (ngspice, mismatch sections, seeded iterations), layout (no bench here)
    variable benches {
        ac_vctrl  {tb core kind ngspice display "Gain vs VCTRL (AC sweep)"}
        noise     {tb core kind ngspice display "Input noise at maximum gain"}
        sparam    {tb sp   kind ngspice display "Input reflection S11"}
        op        {tb core kind ngspice display "Operating point: supply current, HBT VCE/VBC"}
        ac_hpf    {tb core kind ngspice display "Offset-loop high-pass corner"}
        tran_wake {tb wake kind ngspice display "Wake-up from EN rising (.tran)"}
        mc_offset {tb core kind mc      display "Output offset, Monte Carlo (mismatch)"}
    }
    # what the post-processing (scripts/cace_post.tcl) returns per bench, beside the spec rows
    variable extra {
        ac_vctrl  {vctrl gain bw}
        noise     {freq en}
        sparam    {s11_maxgain s11_mingain}
        op        {idd_on_max idd_on_min}
        ac_hpf    {gmid}
        tran_wake {}
        mc_offset {}
    }
    # plots: bench -> {name {type x y}}
    variable plots {
        ac_vctrl {gain_vs_vctrl {xyplot vctrl gain} bw_vs_vctrl {xyplot vctrl bw}}
        noise    {noise_density {loglog freq en}}
    }
    # spec units -> CACE units (CACE converts limits to SI; results are written in SI)
    variable units {dB dB GHz GHz MHz MHz nV/rtHz nV/√Hz mV mV V V mA mA uA µA us µs mm2 mm²}
    # CACE-only parameters (no spec row): the brief's acceptance "DRC and LVS clean"
    variable layout_params {
        drc {tool klayout_drc result drc_errors display "KLayout DRC (kit deck, no density)"}
        lvs {tool klayout_lvs result lvs_errors display "KLayout LVS (kit deck)"}
    }
    # corner sets of the run variants; full = every section of the four libraries x three temperatures
    variable sets {typ short full}
}

# ---------------------------------------------------------------- which parameters run, which wait for a bench
# A ngspice/mc parameter is live when its test bench and control script exist; layout parameters (area, drc, lvs)
# are placeholders until the layout flow exists (then point paths.layout at its GDS and return 1 for "layout").
proc cacegen::live {bench} {
    variable root; variable benches
    if {![dict exists $benches $bench]} {
        # layout figures: placeholders until the layout flow hands over a GDS and its netlists (fill in then)
        return 0
    }
    set tb [dict get $benches $bench tb]
    expr {[file exists [file join $root bench tb_$tb.sch]] && [file exists [file join $root bench $bench.ctl]]}
}

# CACE parameter names in datasheet order; placeholders (not live) are returned by cacegen::skipped
proc cacegen::param_names {} {
    variable benches; variable layout_params
    set out {}
    foreach b [dict keys $benches] { if {[llength [cacegen::rows_of $b]]} { lappend out $b } }
    lappend out area {*}[dict keys $layout_params]
    return $out
}
proc cacegen::skipped {} {
    variable benches
    set s {}
    foreach p [cacegen::param_names] {
        set b [expr {[dict exists $benches $p] ? $p : "layout"}]
        if {![cacegen::live $b]} { lappend s $p }
    }
    return $s
}

# spec rows measured by a bench, in spec order
proc cacegen::rows_of {bench} {
    set r {}
    foreach row $::spec::rows { if {[spec::get $row bench] eq $bench} { lappend r $row } }
    return $r
}

# ---------------------------------------------------------------- YAML writing (the small subset CACE reads)
proc cacegen::q {s} {
    # a double-quoted YAML scalar
    return "\"[string map {\\ \\\\ \" \\\"} $s]\""
}
proc cacegen::num {v} {
    # numbers as YAML numbers; keep integers integral
    if {[string is integer -strict $v]} { return $v }
    return [expr {double($v)}]
}

# test conditions: name -> {display unit typical|enumerate-list description}
proc cacegen::conditions {set} {
    set c [dict create]
    set full [expr {$set eq "full"}]
    foreach {k lib} {corner_hbt hbt corner_mos mos corner_res res corner_cap cap} {
        set l $::env::corners($lib)
        dict set c $k [list display "[string toupper $lib] corner" unit "" \
            values [expr {$full ? $l : [list [lindex $l 0]]}] \
            description "section of corner[string map {hbt HBT mos MOShv res RES cap CAP} $lib].lib"]
    }
    set temps [list [spec::cond temp_min] [spec::cond temp_typ] [spec::cond temp_max]]
    dict set c temperature [list display Temperature unit °C values [expr {$full ? $temps : [list [spec::cond temp_typ]]}] \
        description "junction temperature (.temp)"]
    dict set c vdd [list display VDD unit V values [list [spec::cond vdd]] description "single supply"]
    dict set c vctrl_min [list display "VCTRL min" unit V values [list [spec::cond vctrl_min]] description "lowest control voltage (minimum gain)"]
    dict set c vctrl_max [list display "VCTRL max" unit V values [list [spec::cond vctrl_max]] description "highest control voltage (maximum gain)"]
    set np [expr {int([spec::cond vctrl_points])}]
    if {$set eq "short"} { set np 7 }
    dict set c vctrl_points [list display "VCTRL settings" unit "" values [list $np] description "control settings in the AC sweep"]
    dict set c f_mid [list display "f mid" unit MHz values [list 20] description "mid-band frequency of the gain (as scripts/spec_check.tcl)"]
    dict set c cload [list display "C load" unit fF values [list [format %.6g [expr {[spec::cond cload]/1e-15}]]] description "output load per side"]
    dict set c rsrc [list display "R source" unit Ω values [list [spec::cond rsrc]] description "source resistance per side (100 ohm differential)"]
    dict set c iterations [list display "MC iteration" unit "" values [list 1 [expr {int([spec::cond mc_samples_ci])}]] step 1 \
        description "Monte Carlo sample = seed (fixed seeds 1..N)"]
    return $c
}

proc cacegen::yaml {set} {
    variable benches; variable extra; variable plots; variable units; variable layout_params
    set rootrel [expr {$set eq "full" ? ".." : "../.."}]
    set y {}
    lappend y "# vga_core CACE datasheet -- GENERATED by scripts/cace_gen.tcl from spec/vga_core_spec.md; do not edit."
    lappend y "# Corner set: $set. Run with `make datasheet` (typical), `make datasheet-full`, `make cace-short`."
    lappend y "# Placeholders (skipped until their bench exists): [join [cacegen::skipped] {, }]"
    lappend y "name: vga_core"
    lappend y "description: [cacegen::q {Linear-in-dB VGA core: Cherry-Hooper gain stage with HCS cell, curvature linearizer and DC-offset loop}]"
    lappend y "PDK: ihp-sg13g2"
    lappend y "cace_format: 5.2"
    lappend y "authorship:"
    lappend y "  designer: thistle-gain maintainers"
    lappend y "  company: thistle-gain"
    lappend y "  license: Apache-2.0"
    lappend y "paths:"
    lappend y "  root: $rootrel"
    lappend y "  schematic: xschem"
    lappend y "  netlist: build/cace/netlist"
    lappend y "  templates: build/cace/templates"
    lappend y "  scripts: cace/scripts"
    lappend y "  runs: build/cace/runs"
    # paths.layout (and magic/netlist sources) are added when the layout flow exists; with it CACE would
    # simulate the extracted netlist by default ("best")
    lappend y "pins:"
    foreach {p dir desc} {
        inp input "RF input, positive (100 ohm differential termination on chip)"
        inn input "RF input, negative"
        vctrl input "gain control voltage, gain rises linear in dB from VCTRL min to max"
        en input "enable, 3.3 V logic"
        outp output "output, positive"
        outn output "output, negative"
        VDD inout "supply, 3.3 V"
        VSS inout "ground"
    } {
        lappend y "  $p:"
        lappend y "    description: [cacegen::q $desc]"
        lappend y "    type: [expr {$p in {VDD VSS} ? ($p eq "VDD" ? "power" : "ground") : "signal"}]"
        lappend y "    direction: $dir"
    }
    set conds [cacegen::conditions $set]
    lappend y "default_conditions:"
    dict for {k c} $conds {
        lappend y "  $k:"
        lappend y "    display: [cacegen::q [dict get $c display]]"
        lappend y "    description: [cacegen::q [dict get $c description]]"
        if {[dict get $c unit] ne ""} { lappend y "    unit: [cacegen::q [dict get $c unit]]" }
        set v [dict get $c values]
        if {[dict exists $c step]} {
            lappend y "    minimum: [cacegen::num [lindex $v 0]]"
            lappend y "    maximum: [cacegen::num [lindex $v 1]]"
            lappend y "    step: linear"
            lappend y "    stepsize: [dict get $c step]"
        } elseif {[llength $v] == 1} {
            set x [lindex $v 0]
            lappend y "    typical: [expr {[string is double -strict $x] ? [cacegen::num $x] : $x}]"
        } else {
            lappend y "    enumerate: \[[join [lmap x $v {expr {[string is double -strict $x] ? [cacegen::num $x] : $x}}] {, }]\]"
        }
    }
    lappend y "parameters:"
    foreach p [cacegen::param_names] {
        set placeholder [expr {$p in [cacegen::skipped]}]
        if {[dict exists $benches $p]} {
            set rows [cacegen::rows_of $p]
            lappend y "  $p:"
            lappend y "    display: [cacegen::q [dict get $benches $p display]]"
            lappend y "    description: [cacegen::q "bench/tb_[dict get $benches $p tb].sch + bench/$p.ctl[expr {$placeholder ? { (PLACEHOLDER: bench not written yet)} : {}}]"]"
        } else {
            set rows {}
        }
        if {$p eq "area"} {
            lappend y "  area:"
            lappend y "    display: [cacegen::q {Core area (layout bounding box)}]"
            lappend y "    description: [cacegen::q {PLACEHOLDER until the layout exists: magic bounding box of build/layout/vga_core.gds}]"
            set rows area
        }
        if {[dict exists $layout_params $p]} {
            set lp [dict get $layout_params $p]
            lappend y "  $p:"
            lappend y "    display: [cacegen::q [dict get $lp display]]"
            lappend y "    description: [cacegen::q {PLACEHOLDER until the layout exists; brief: the KLayout SG13G2 DRC and LVS decks are clean}]"
            lappend y "    spec:"
            lappend y "      [dict get $lp result]:"
            lappend y "        display: [cacegen::q "[string toupper $p] errors"]"
            lappend y "        maximum:"
            lappend y "          value: 0"
            lappend y "    tool: [dict get $lp tool]"
            continue
        }
        lappend y "    spec:"
        foreach r $rows {
            set u [dict get $units [spec::get $r unit]]
            lappend y "      $r:"
            lappend y "        display: [cacegen::q [spec::get $r figure]]"
            lappend y "        description: [cacegen::q "[spec::get $r condition] (brief: [spec::get $r brief_op] [spec::get $r brief_value] [spec::get $r unit])"]"
            lappend y "        unit: [cacegen::q $u]"
            set op [spec::get $r op]
            set ent [expr {$op in {>= >} ? "minimum" : "maximum"}]
            lappend y "        $ent:"
            lappend y "          value: [cacegen::num [spec::get $r value]]"
        }
        if {$p eq "area"} { lappend y "    tool: magic_area"; continue }
        set kind [dict get $benches $p kind]
        lappend y "    tool:"
        lappend y "      ngspice:"
        lappend y "        template: cace_$p.sch"
        lappend y "        format: ascii"
        lappend y "        suffix: .data"
        lappend y "        variables: \[null\]"
        lappend y "        script: thistle_post.py"
        lappend y "        script_variables: \[[join [concat $rows [dict get $extra $p]] {, }]\]"
        if {$kind eq "mc"} { lappend y "        collate: iterations" }
        if {[dict exists $plots $p]} {
            lappend y "    plot:"
            dict for {pn pd} [dict get $plots $p] {
                lassign $pd type x yv
                lappend y "      $pn:"
                lappend y "        type: $type"
                lappend y "        xaxis: $x"
                lappend y "        yaxis: $yv"
                lappend y "        grid: true"
            }
        }
        if {$p eq "ac_vctrl"} {
            lappend y "    variables:"
            lappend y "      vctrl: {display: VCTRL, unit: V}"
            lappend y "      gain: {display: Gain, unit: dB}"
            lappend y "      bw: {display: 3-dB bandwidth, unit: Hz}"
        }
        if {$p eq "noise"} {
            lappend y "    variables:"
            lappend y "      freq: {display: Frequency, unit: Hz}"
            lappend y "      en: {display: Input noise density, unit: V/√Hz}"
        }
    }
    return "[join $y \n]\n"
}

# ---------------------------------------------------------------- templates from the project's benches
# The text that replaces `.include bench.inc` in bench/tb_<tb>.sch. Fields are written @name@ first, then the
# whole block is escaped for an xschem attribute and @name@ becomes CACE\{name\}.
proc cacegen::block {bench} {
    variable root; variable benches
    set kind [dict get $benches $bench kind]
    set typ {hbt_typ mos_tt res_typ cap_typ 27}
    if {$kind eq "mc"} { lappend typ mc }
    set over [dict create vdd_v @vdd@ vctrl_v @vctrl_max@ cload @cload@ rsrc @rsrc@]
    set cs [dict create vctrl_min @vctrl_min@ vctrl_max @vctrl_max@ npts @vctrl_points@ f_mid @f_mid@]
    set inc [bench::inc $bench $typ [bench::params $over] $cs]
    set lines [split [string trimright $inc \n] \n]
    set out {}
    lappend out "* CACE: bench.inc of scripts/lib/bench.tcl for $bench, corner and conditions as CACE fields (scripts/cace_gen.tcl)"
    if {[cacegen::selft0]} {
        lappend out "* DUT netlist captured by CACE: @DUT_path@; included as a copy with selft=0 on every npn13G2, as bench::prepare does"
        lappend out ".include @root@/[cacegen::selft0_rel]"
    } else {
        lappend out ".include @DUT_path@"
    }
    foreach l [lrange $lines 1 end] {
        set l [regsub {^(\.lib cornerHBT\.lib )hbt_typ} $l {\1@corner_hbt@}]
        set l [regsub {^(\.lib cornerMOShv\.lib )mos_tt} $l {\1@corner_mos@}]
        set l [regsub {^(\.lib cornerRES\.lib )res_typ} $l {\1@corner_res@}]
        set l [regsub {^(\.lib cornerCAP\.lib )cap_typ} $l {\1@corner_cap@}]
        set l [regsub {^\.temp 27$} $l {.temp @temperature@}]
        if {[string match ".include *" $l]} { set l [string map [list "$root/" "@root@/"] $l] }
        lappend out $l
    }
    if {$kind eq "mc"} { lappend out ".options seed=@iterations@" }
    lappend out ".control" "echo \"1\" > @simpath@/@filename@_@N@.data" ".endc"
    return [join $out \n]
}

# The project's runner (bench::prepare) may run every npn13G2 with its self-heating network off (selft=0 on each
# instance; THISTLE_SELFHEAT=1 keeps it on). The CACE flow follows it: the templates then include a copy of the DUT
# netlist with selft=0, written by scripts/cace_run.tcl from the same xschem capture that CACE makes, and
# scripts/cace_post.tcl checks that copy against CACE's own capture in every run.
proc cacegen::selft0 {} {
    if {[info exists ::env(THISTLE_SELFHEAT)] && $::env(THISTLE_SELFHEAT)} { return 0 }
    string match {*selft=0*} [info body bench::prepare]
}
proc cacegen::selft0_rel {} { return build/cace/netlist/schematic/vga_core_selft0.spice }
proc cacegen::selft0_text {t} {
    regsub -all -line {^(X\S+ .* npn13G2 Nx=\S+)$} $t {\1 selft=0} t
    return $t
}

proc cacegen::xs_escape {s} { string map {\\ \\\\ \{ \\\{ \} \\\} \" \\\"} $s }
proc cacegen::fields {s} { regsub -all {@([A-Za-z_]+)@} $s {CACE\\{\1\\}} }

proc cacegen::newvalue {bench} {
    return "value=\"[cacegen::fields [cacegen::xs_escape [cacegen::block $bench]]]\""
}
proc cacegen::template {bench} {
    variable root; variable benches
    set tb [dict get $benches $bench tb]
    set f [file join $root bench tb_$tb.sch]
    set fh [open $f]; set t [read $fh]; close $fh
    set old {value=".include bench.inc"}
    if {[regexp -all -- [string map {. \\.} $old] $t] != 1} {
        env::die "bench/tb_$tb.sch: expected exactly one element with $old (the bench.inc hook); template not written"
    }
    set t [string map [list $old [cacegen::newvalue $bench]] $t]
    # the DUT symbol becomes a primitive in CACE's run folder; its netlist comes from the .include above
    return $t
}

proc cacegen::write_templates {} {
    variable root; variable benches
    set dir [env::build cace templates]
    set n 0
    foreach b [dict keys $benches] {
        if {![cacegen::live $b]} { file delete -force [file join $dir cace_$b.sch]; continue }
        set fh [open [file join $dir cace_$b.sch] w]; puts -nonewline $fh [cacegen::template $b]; close $fh
        incr n
    }
    return $n
}

proc cacegen::yaml_path {set} {
    variable root
    if {$set eq "full"} { return [file join $root cace vga_core.yaml] }
    return [file join [env::build cace] vga_core_$set.yaml]
}
proc cacegen::write_yaml {set} {
    set fh [open [cacegen::yaml_path $set] w]; puts -nonewline $fh [cacegen::yaml $set]; close $fh
    return [cacegen::yaml_path $set]
}

# ---------------------------------------------------------------- consistency test (no simulation)
# 1. cace/vga_core.yaml is what the generator writes from spec/ now (a changed limit without regenerating fails);
# 2. every spec row is the spec of exactly one CACE parameter, with the same direction, value and unit;
# 3. every live template is its test bench with only the bench.inc element replaced, and the code block, with
#    the typical corner's values put in, is line for line what bench::inc writes for the project's own runner.
proc cacegen::check {} {
    variable root; variable benches; variable units
    set errs {}
    # 1
    set fh [open [cacegen::yaml_path full]]; set have [read $fh]; close $fh
    if {$have ne [cacegen::yaml full]} { lappend errs "cace/vga_core.yaml differs from what scripts/cace_gen.tcl writes from spec/ (run it)" }
    # 2: read back the committed yaml's spec entries (the generator's own format: parameter, row, unit, limit)
    set cur ""; set row ""; set ent ""; array set got {}
    foreach l [split $have \n] {
        if {[regexp {^  ([a-z_0-9]+):$} $l -> p]} { set cur $p; set row ""; continue }
        if {[regexp {^      ([a-z_0-9]+):$} $l -> r]} { set row $r; continue }
        if {$row ne "" && [regexp {^        unit: "(.*)"$} $l -> u]} { set got($row,unit) $u; lappend got($row,params) $cur }
        if {$row ne "" && [regexp {^        (minimum|maximum):$} $l -> e]} { set ent $e }
        if {$row ne "" && [regexp {^          value: (\S+)$} $l -> v]} { set got($row,$ent) $v }
    }
    foreach r $::spec::rows {
        if {![info exists got($r,params)]} { lappend errs "spec row $r is in no CACE parameter"; continue }
        if {[llength $got($r,params)] != 1} { lappend errs "spec row $r is in [llength $got($r,params)] CACE parameters" }
        set ent [expr {[spec::get $r op] in {>= >} ? "minimum" : "maximum"}]
        if {![info exists got($r,$ent)] || $got($r,$ent) != [spec::get $r value]} { lappend errs "spec row $r: CACE $ent differs from spec [spec::get $r limit]" }
        if {$got($r,unit) ne [dict get $units [spec::get $r unit]]} { lappend errs "spec row $r: CACE unit $got($r,unit) for [spec::get $r unit]" }
    }
    # 3
    set typ {corner_hbt hbt_typ corner_mos mos_tt corner_res res_typ corner_cap cap_typ temperature 27}
    foreach b [dict keys $benches] {
        if {![cacegen::live $b]} continue
        set tb [dict get $benches $b tb]
        set fh [open [file join $root bench tb_$tb.sch]]; set tbt [read $fh]; close $fh
        set tpl [cacegen::template $b]
        set back [string map [list [cacegen::newvalue $b] {value=".include bench.inc"}] $tpl]
        if {$back ne $tbt} { lappend errs "template cace_$b.sch differs from bench/tb_$tb.sch outside the bench.inc element" }
        # substitute the typical values into the block and compare with bench::inc
        set blk [cacegen::block $b]
        set sub [dict merge $typ [dict create vdd [spec::cond vdd] vctrl_min [spec::cond vctrl_min] vctrl_max [spec::cond vctrl_max] \
            vctrl_points [expr {int([spec::cond vctrl_points])}] f_mid 20e6 cload [spec::cond cload] rsrc [spec::cond rsrc] root $root]]
        set map {}; dict for {k v} $sub { lappend map @$k@ $v }
        set blk [string map $map $blk]
        set kind [dict get $benches $b kind]
        set corner {hbt_typ mos_tt res_typ cap_typ 27}
        if {$kind eq "mc"} { lappend corner mc }
        set cs [dict create vctrl_min [spec::cond vctrl_min] vctrl_max [spec::cond vctrl_max] npts [expr {int([spec::cond vctrl_points])}] f_mid 20e6]
        set ref [lrange [split [string trimright [bench::inc $b $corner [bench::params {}] $cs] \n] \n] 1 end]
        set mine [lsearch -all -inline -regexp -not [lrange [split $blk \n] 1 end] {^\*|^\.include (@DUT_path@|.*/netlist/)|^\.(control|endc|options seed)|^echo }]
        # numbers may be written differently (2.5e-13 vs 2.5e-13, 20e6 vs 20000000.0): compare values as numbers
        set ok [expr {[llength $ref] == [llength $mine]}]
        if {$ok} {
            foreach x $ref y $mine {
                if {$x eq $y} continue
                if {[regexp {^(\.c?s?param \w+)=(\S+)$} $x -> kx vx] && [regexp {^(\.c?s?param \w+)=(\S+)$} $y -> ky vy]
                    && $kx eq $ky && [string is double -strict $vx] && [string is double -strict $vy] && $vx == $vy} continue
                set ok 0; lappend errs "template cace_$b.sch: '$y' where bench::inc writes '$x'"
            }
        } else { lappend errs "template cace_$b.sch: [llength $mine] bench.inc lines, bench::inc writes [llength $ref]" }
    }
    return $errs
}

# ---------------------------------------------------------------- command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    env::main {
        spec::load
        set sets {}; set tpl 0; set chk 0
        for {set i 0} {$i < [llength $argv]} {incr i} {
            switch -- [lindex $argv $i] {
                --set { lappend sets [lindex $argv [incr i]] }
                --templates { set tpl 1 }
                --check { set chk 1 }
                default { env::die "unknown option '[lindex $argv $i]' (--set typ|short|full, --templates, --check)" }
            }
        }
        foreach s $sets { if {$s ni $cacegen::sets} { env::die "unknown corner set '$s' (typ, short, full)" } }
        if {$chk} {
            set e [cacegen::check]
            foreach x $e { puts "FAIL $x" }
            puts "cace consistency: [expr {[llength $e] ? "[llength $e] problem(s)" : "ok"}] ([llength $::spec::rows] spec rows, live: [join [lmap p [cacegen::param_names] {expr {$p in [cacegen::skipped] ? [continue] : $p}}] { }]; placeholders: [join [cacegen::skipped] { }])"
            exit [expr {[llength $e] ? 1 : 0}]
        }
        puts "wrote [cacegen::write_yaml full]"
        foreach s $sets { if {$s ne "full"} { puts "wrote [cacegen::write_yaml $s]" } }
        if {$tpl} { puts "wrote [cacegen::write_templates] templates in [env::build cace templates]" }
    }
}
