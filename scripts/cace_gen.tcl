#!/usr/bin/env tclsh
# cace_gen.tcl -- the CACE datasheet of vga_core, generated from spec/vga_core_spec.md (read through spec::load)
# so that every limit has one source, and the CACE templates, generated from the project's own benches.
#
#   tclsh scripts/cace_gen.tcl                  write cace/vga_core.yaml (all kit corners x -40/27/125 C; committed)
#   tclsh scripts/cace_gen.tcl --set typ|short|full
#                                               also write build/cace/vga_core_<set>.yaml (run variants)
#   tclsh scripts/cace_gen.tcl --templates      write build/cace/templates/cace_<bench>.sch from bench/tb_*.sch
#   tclsh scripts/cace_gen.tcl --check          consistency test (no simulation): see cacegen::check
#   tclsh scripts/cace_gen.tcl --stdout SET     print the yaml of a set, write nothing (tests: SPEC_FILE=... changes)
#
# Templates. CACE wants xschem .sch templates with CACE\{name\} fields. Each template is written at run time into
# build/ (git-ignored) from bench/tb_<tb>.sch: the one element `.include bench.inc` is replaced by a code block
# that holds what scripts/lib/bench.tcl (bench::inc, called here) would write into bench.inc, with the corner,
# temperature and test conditions turned into CACE fields, and `.include CACE\{root\}/bench/<name>.ctl`, the
# project's own control script, by absolute path. A last control block writes the small result file CACE waits
# for; the figures come from the ctl's ROW/RES lines on ngspice's stdout, read by cace/scripts/thistle_post.py,
# which calls scripts/cace_post.tcl. Nothing of tb or ctl is copied into the repository, so nothing can drift.
set ::cace_root [file dirname [file dirname [file normalize [info script]]]]
foreach f {env spec bench measure} { source [file join $::cace_root scripts lib $f.tcl] }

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
        tran_wake {amp_final vos_final}
        mc_offset {vos}
    }
    # plots: bench -> {name {type x y}} (a histogram has no y)
    variable plots {
        ac_vctrl  {gain_vs_vctrl {xyplot vctrl gain} bw_vs_vctrl {xyplot vctrl bw}}
        noise     {noise_density {loglog freq en}}
        mc_offset {offset_histogram {histogram vos {}}}
    }
    # Wake-up bench timing (EN rises at t_en, the transient ends wake_span later), f_mid, the typical corner and the
    # Monte Carlo seeds come from spec/ (spec::cond, spec::corners), as for scripts/spec_check.tcl.
    # Monte Carlo samples per run set (seeds mc_seed0..); typ and full take the spec's CI count (mc_samples_ci)
    # spec units -> CACE units (CACE converts limits to SI; results are written in SI)
    variable units {dB dB GHz GHz MHz MHz nV/rtHz nV/√Hz mV mV V V mA mA uA µA us µs mm2 mm²}
    # CACE-only parameters (no spec row): the brief's acceptance "DRC and LVS clean"
    variable layout_params {
        drc {tool klayout_drc result drc_errors display "KLayout DRC (kit deck ihp-sg13g2.drc, main tables)"}
        lvs {tool klayout_lvs result lvs_errors display "KLayout LVS (kit deck sg13g2.lvs, deep)"}
    }
    # Layout files (written by layout/layout.mk: `make layout lvs pex`), relative to the project root.
    # CACE finds the GDS as <paths.layout>/vga_core.gds. Its klayout_lvs compares with <netlist>/schematic/vga_core.spice,
    # the simulation capture, which KLayout's reader does not take (flow notes: it wants the CDL-like LVS format), and
    # its `script` option fails in CACE 2.13 (NameError `scriptspath`), so the project's LVS reference netlist is given
    # with `-rd schematic=...` after CACE's own (KLayout keeps the last). The kit's deck opens a relative netlist path
    # from the layout's folder: the reference lies beside the GDS, so its bare file name is the path.
    variable layout_dir build/layout/core
    variable lvs_ref build/layout/core/vga_core_ref.spice
    variable pex_rc build/layout/core/vga_core_pex_rc.spice
    # corner sets of the run variants; full = every section of the four libraries x three temperatures
    variable sets {typ short full}
}

# ---------------------------------------------------------------- which parameters run, which wait for a bench
# A ngspice/mc parameter is live when its test bench and control script exist; layout parameters (area, drc, lvs)
# are placeholders until the layout flow exists (then point paths.layout at its GDS and return 1 for "layout").
proc cacegen::live {bench} {
    variable root; variable benches
    if {![dict exists $benches $bench]} {
        # layout figures: live when the project has the core layout flow (layout/run_core.tcl, layout/layout.mk);
        # the make targets build the GDS, the LVS reference and the extraction before CACE runs (cace/cace.mk)
        return [expr {[file exists [file join $root layout run_core.tcl]] && [file exists [file join $root layout layout.mk]]}]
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
    if {$set eq "short"} { set np [expr {int([spec::cond cace_short_points])}] }
    dict set c vctrl_points [list display "VCTRL settings" unit "" values [list $np] description "control settings in the AC sweep"]
    dict set c f_mid [list display "f mid" unit MHz values [list [format %g [expr {[spec::cond f_mid]/1e6}]]] description "mid-band frequency of the gain (spec/: f_mid)"]
    dict set c cload [list display "C load" unit fF values [list [format %.6g [expr {[spec::cond cload]/1e-15}]]] description "output load per side"]
    dict set c rsrc [list display "R source" unit Ω values [list [spec::cond rsrc]] description "source resistance per side (100 ohm differential)"]
    set nmc [expr {int([spec::cond [expr {$set eq "short" ? "cace_short_mc" : "mc_samples_ci"}]])}]
    set sd0 [expr {int([spec::cond mc_seed0])}]
    dict set c iterations [list display "MC iteration" unit "" values [list $sd0 [expr {$sd0 + $nmc - 1}]] step 1 \
        description "Monte Carlo sample = seed (fixed seeds mc_seed0.. of spec/)"]
    # the short set (make check) wakes up at maximum gain only: the transient is the longest run of the short pass
    dict set c wake_gain [list display "Wake-up gain setting" unit "" values [expr {$set eq "short" ? {1} : {0 1}}] \
        description "0: minimum gain (VCTRL min, [format %g [expr {[spec::cond vin_wake_min]*1e3}]] mV input), 1: maximum gain (VCTRL max, [format %g [expr {[spec::cond vin_wake]*1e3}]] mV input)"]
    dict set c t_en [list display "EN rising" unit µs values [list [format %g [expr {[spec::cond t_en]*1e6}]]] description "time of the EN step in the wake-up bench"]
    dict set c t_stop [list display "Wake-up span" unit µs values [list [format %g [expr {([spec::cond t_en]+[spec::cond wake_span])*1e6}]]] description "end of the wake-up transient"]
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
    lappend y "  runs: build/cace/runs/$set"
    # the layout (GDS only: no paths.magic, so CACE never regenerates it); scripts/cace_run.tcl selects the netlist
    # source explicitly (-s schematic, -s rcx), never CACE's default
    if {[cacegen::live layout]} { lappend y "  layout: $cacegen::layout_dir" }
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
            lappend y "    description: [cacegen::q "Magic bounding box of $cacegen::layout_dir/vga_core.gds (make layout)[expr {$placeholder ? { (PLACEHOLDER: no layout flow)} : {}}]"]"
            set rows area
        }
        if {[dict exists $layout_params $p]} {
            set lp [dict get $layout_params $p]
            lappend y "  $p:"
            lappend y "    display: [cacegen::q [dict get $lp display]]"
            set what [expr {$p eq "drc" ? "$cacegen::layout_dir/vga_core.gds, no density deck" : "$cacegen::layout_dir/vga_core.gds against $cacegen::lvs_ref (make lvs)"}]
            lappend y "    description: [cacegen::q "$what; brief: the KLayout SG13G2 DRC and LVS decks are clean[expr {$placeholder ? { (PLACEHOLDER: no layout flow)} : {}}]"]"
            lappend y "    spec:"
            lappend y "      [dict get $lp result]:"
            lappend y "        display: [cacegen::q "[string toupper $p] errors"]"
            lappend y "        maximum:"
            lappend y "          value: 0"
            lappend y "    tool:"
            lappend y "      [dict get $lp tool]:"
            if {$p eq "lvs"} {
                if {[file dirname $cacegen::lvs_ref] ne $cacegen::layout_dir} { env::die "the LVS reference must lie beside the GDS" }
                lappend y "        args: \[\"-rd\", \"schematic=[file tail $cacegen::lvs_ref]\", \"-rd\", \"run_mode=deep\"\]"
            } else {
                lappend y "        args: \[\"-rd\", \"run_mode=deep\"\]"
            }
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
                if {$yv ne ""} { lappend y "        yaxis: $yv" }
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
        if {$p eq "mc_offset"} {
            lappend y "    variables:"
            lappend y "      vos: {display: Output offset per sample, unit: V}"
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
    set typ [lindex [spec::corners] 0]
    if {$kind eq "mc"} { lappend typ mc }
    set over [dict create vdd_v @vdd@ vctrl_v @vctrl_max@ cload @cload@ rsrc @rsrc@]
    # the sweep bands are the spec's test conditions (measure::sweep_cs), fixed values as for the project's runner
    set cs [dict merge [measure::sweep_cs] [dict create vctrl_min @vctrl_min@ vctrl_max @vctrl_max@ npts @vctrl_points@ f_mid @f_mid@]]
    if {$bench eq "tran_wake"} {
        # as scripts/spec_check.tcl runs it, at two settings: wake_gain 1 is VCTRL max with vin_wake, 0 is VCTRL
        # min with vin_wake_min (CACE[...] is an arithmetic expression CACE evaluates per condition set)
        set vmin [spec::cond vin_wake_min]; set vmax [spec::cond vin_wake]
        dict set over t_en @t_en@
        dict set over vin_wake "CACE\[($vmin+@wake_gain@*($vmax-$vmin))/2.0\]"
        dict set cs vctrl_w "CACE\[@vctrl_min@+@wake_gain@*(@vctrl_max@-@vctrl_min@)\]"
        dict set cs t_stop @t_stop@
    }
    set inc [bench::inc $bench $typ [bench::params $over] $cs]
    set lines [split [string trimright $inc \n] \n]
    set out {}
    lappend out "* CACE: bench.inc of scripts/lib/bench.tcl for $bench, corner and conditions as CACE fields (scripts/cace_gen.tcl)"
    if {[cacegen::selft0]} {
        lappend out "* DUT netlist captured by CACE: @DUT_path@; included as a copy with selft=0 on every npn13G2, as bench::prepare does"
        lappend out ".include @root@/[cacegen::selft0_rel @netlist_source@]"
    } else {
        lappend out ".include @DUT_path@"
    }
    lassign [lindex [spec::corners] 0] th tm tr tc tt
    foreach l [lrange $lines 1 end] {
        set l [regsub "^(\\.lib cornerHBT\\.lib )$th" $l {\1@corner_hbt@}]
        set l [regsub "^(\\.lib cornerMOShv\\.lib )$tm" $l {\1@corner_mos@}]
        set l [regsub "^(\\.lib cornerRES\\.lib )$tr" $l {\1@corner_res@}]
        set l [regsub "^(\\.lib cornerCAP\\.lib )$tc" $l {\1@corner_cap@}]
        set l [regsub "^\\.temp $tt\$" $l {.temp @temperature@}]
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
proc cacegen::selft0_rel {{source schematic}} { return build/cace/netlist/$source/vga_core_selft0.spice }
# selft=0 on every npn13G2 instance: the schematic's (`npn13G2 Nx=..`) and the extraction's (`npn13g2 we=.. le=..`),
# as bench::prepare does for the schematic and for a DUT netlist (bench::dut)
proc cacegen::selft0_text {t} {
    regsub -all -line {^(X\S+ .* npn13G2 Nx=\S+)$} $t {\1 selft=0} t
    set out {}
    foreach l [split $t \n] {
        if {![string match {* selft=0} $l]} { regsub -nocase {^(X\S+ .* npn13g2 .*)$} $l {\1 selft=0} l }
        lappend out $l
    }
    return [join $out \n]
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
#    the typical corner's values put in, is line for line what bench::inc writes for the project's own runner
#    (tran_wake: at both gain settings, as scripts/spec_check.tcl runs it, with its timing read from that file).
proc cacegen::same_num {a b} {
    expr {[string is double -strict $a] && [string is double -strict $b] && abs($a-$b) <= 1e-12*max(abs($a),abs($b))}
}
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
    set typ [dict create {*}[concat {*}[lmap k {corner_hbt corner_mos corner_res corner_cap temperature} v [lindex [spec::corners] 0] {list $k $v}]]]
    foreach b [dict keys $benches] {
        if {![cacegen::live $b]} continue
        set tb [dict get $benches $b tb]
        set fh [open [file join $root bench tb_$tb.sch]]; set tbt [read $fh]; close $fh
        set tpl [cacegen::template $b]
        set back [string map [list [cacegen::newvalue $b] {value=".include bench.inc"}] $tpl]
        if {$back ne $tbt} { lappend errs "template cace_$b.sch differs from bench/tb_$tb.sch outside the bench.inc element" }
        # settings: {CACE values of the setting} {bench::params overrides} {csparams added} as spec_check.tcl runs them
        if {$b eq "tran_wake"} {
            set settings {}
            foreach w {1 0} vc [list [spec::cond vctrl_max] [spec::cond vctrl_min]] vin [list [spec::cond vin_wake] [spec::cond vin_wake_min]] {
                set ten [spec::cond t_en]; set span [spec::cond wake_span]
                lappend settings [list [dict create wake_gain $w t_en $ten t_stop [expr {$ten + $span}]] \
                    [dict create t_en $ten vin_wake [expr {$vin/2.0}]] [dict create vctrl_w $vc t_stop [expr {$ten + $span}]]]
            }
        } else {
            set settings [list {{} {} {}}]
        }
        foreach st $settings {
            lassign $st cval over cadd
            # substitute the typical values into the block, evaluate CACE[...] expressions, compare with bench::inc
            set blk [cacegen::block $b]
            set sub [dict merge $typ [dict create vdd [spec::cond vdd] vctrl_min [spec::cond vctrl_min] vctrl_max [spec::cond vctrl_max] \
                vctrl_points [expr {int([spec::cond vctrl_points])}] f_mid [spec::cond f_mid] cload [spec::cond cload] rsrc [spec::cond rsrc] root $root] $cval]
            set map {}; dict for {k v} $sub { lappend map @$k@ $v }
            set blk [string map $map $blk]
            while {[regexp -indices {CACE\[([^\]]*)\]} $blk all ex]} {
                set v [expr [string range $blk {*}$ex]]
                set blk [string replace $blk {*}$all $v]
            }
            set kind [dict get $benches $b kind]
            set corner [lindex [spec::corners] 0]
            if {$kind eq "mc"} { lappend corner mc }
            set cs [dict merge [measure::sweep_cs] [dict create vctrl_min [spec::cond vctrl_min] vctrl_max [spec::cond vctrl_max] npts [expr {int([spec::cond vctrl_points])}]]]
            set cs [dict merge $cs $cadd]
            set ref [lrange [split [string trimright [bench::inc $b $corner [bench::params $over] $cs] \n] \n] 1 end]
            set mine [lsearch -all -inline -regexp -not [lrange [split $blk \n] 1 end] {^\*|^\.include (@DUT_path@|.*/netlist/)|^\.(control|endc|options seed)|^echo }]
            # numbers may be written differently (2.5e-13 vs 2.5e-13, 20e6 vs 20000000.0): compare values as numbers
            set ok [expr {[llength $ref] == [llength $mine]}]
            set tag [expr {[dict size $cval] ? " ([join [dict map {k v} $cval {string cat $v}] { }])" : ""}]
            if {$ok} {
                foreach x $ref y $mine {
                    if {$x eq $y} continue
                    if {[regexp {^(\.c?s?param \w+)=(\S+)$} $x -> kx vx] && [regexp {^(\.c?s?param \w+)=(\S+)$} $y -> ky vy]
                        && $kx eq $ky && [cacegen::same_num $vx $vy]} continue
                    set ok 0; lappend errs "template cace_$b.sch$tag: '$y' where bench::inc writes '$x'"
                }
            } else { lappend errs "template cace_$b.sch$tag: [llength $mine] bench.inc lines, bench::inc writes [llength $ref]" }
        }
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
                --stdout { set s [lindex $argv [incr i]]
                    if {$s ni $cacegen::sets} { env::die "unknown corner set '$s' (typ, short, full)" }
                    puts -nonewline [cacegen::yaml $s]; exit 0 }
                default { env::die "unknown option '[lindex $argv $i]' (--set typ|short|full, --templates, --check, --stdout SET)" }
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
