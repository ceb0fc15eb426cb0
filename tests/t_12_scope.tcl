# Scope and configuration bound to spec/: the list of what the brief asks for (spec/brief_items.md) covers every
# clause of the brief; the unmet list shows a planted unmet row; what the spec check really prepares (corners,
# temperatures, Monte Carlo seeds, control settings, bands, source and load) is what spec/ says; no limit is eased;
# no script carries a corner, temperature or sample count of its own.

# the spec check's arguments in make check (tests/t_50, tests/t_55): named here once, so that the plan below is the
# very run t_50 makes
set ::spec_args(sch)    {--corners ci --mc ci --mc-wake ci}
set ::spec_args(pex_rc) {--corners ci --dut rc --mc ci --mc-npts 0 --mc-wake rc}

namespace eval scope {}
proc scope::norm {s} { regsub -all {\s+} [string trim $s] " " }
# the brief's clauses that items must cover: items 1-6, the next release, the acceptance list, the CI paragraph and
# the fixtures rule; each paragraph split at "; " and at ". " before a capital
proc scope::clauses {text} {
    set out {}
    foreach para [split $text \n] {
        set s [string trim $para]
        if {![regexp {^([1-6]\. |Next release|- |CI must|Keep test inputs)} $s]} continue
        regsub {^[1-6]\. } $s "" s
        regsub {^- } $s "" s
        foreach c [split [regsub -all {;\s+|\.\s+(?=[A-Z])} $s "\x01"] "\x01"] {
            set c [scope::norm $c]
            if {$c ne ""} { lappend out $c }
        }
    }
    return $out
}
proc scope::brief {} {
    set f [file normalize [file join $::root .. shared brief vga-brief.md]]
    if {![file readable $f]} { error "the brief $f is not readable (shared/ beside the clone)" }
    set fh [open $f]; set t [read $fh]; close $fh
    return $t
}

test scope_items_parse {
    spec::load
    set items [unmet::items]
    set rowitems [lsort -unique [lmap d $items {expr {[dict get $d kind] eq "row" ? [dict get $d check] : [continue]}}]]
    # every row of the brief's table (tests/t_10_spec.tcl) is an item of kind row
    set miss {}
    foreach {r -} $::brief_rows { if {$r ni $rowitems} { lappend miss $r } }
    set nopen [llength [lmap d $items {expr {[dict get $d status] eq "open" ? 1 : [continue]}}]]
    list [expr {$miss eq {}}] "[llength $items] items, [llength $rowitems] spec rows, $nopen open; brief rows without an item: [expr {$miss eq {} ? "none" : $miss}]"
}

test scope_items_cover_brief {
    spec::load
    set brief [scope::norm [scope::brief]]
    set items [unmet::items]
    set quotes [lmap d $items {scope::norm [dict get $d brief]}]
    set notfound [lmap d $items {expr {[string first [scope::norm [dict get $d brief]] $brief] >= 0 ? [continue] : [dict get $d item]}}]
    set uncovered {}
    set cl [scope::clauses [scope::brief]]
    foreach c $cl {
        set hit 0
        foreach q $quotes { if {[string first $q $c] >= 0} { set hit 1; break } }
        if {!$hit} { lappend uncovered "\"[string range $c 0 60]\"" }
    }
    list [expr {[llength $cl] >= 40 && $notfound eq {} && $uncovered eq {}}] \
        "[llength $cl] clauses of the brief; quotes not in the brief: [expr {$notfound eq {} ? "none" : $notfound}]; clauses without an item: [expr {$uncovered eq {} ? "none" : [join $uncovered {, }]}]"
}

test scope_items_cover_brief_fails_on_a_new_clause {
    # the coverage rule itself: a clause added to the brief that no item quotes is found
    set cl [scope::clauses "3. Specification: gain range ≥ 40 dB; phase noise ≤ -100 dBc/Hz at 1 MHz."]
    set items [unmet::items]
    set quotes [lmap d $items {scope::norm [dict get $d brief]}]
    set uncovered [lmap c $cl {expr {[llength [lmap q $quotes {expr {[string first $q $c] >= 0 ? 1 : [continue]}}]] ? [continue] : $c}}]
    list [expr {$uncovered eq [list "phase noise ≤ -100 dBc/Hz at 1 MHz."]}] "the new clause is found: [join $uncovered]"
}

test unmet_planted_row {
    spec::load
    # every row passes in both runs, no item open: the list is empty
    set all [dict create]
    foreach r $::spec::rows { dict set all $r [list PASS 1.0 typical] }
    set items [unmet::items]
    set closed [lmap d $items {expr {[dict get $d kind] eq "build" && [dict get $d status] eq "open" ? [continue] : $d}}]
    set t0 [unmet::text [unmet::lines [dict create sch $all pex_rc $all] $closed]]
    # a planted failing row (39.6 dB gain range), a row without a number, a run not made, and the open items
    set bad [dict replace $all gain_range [list FAIL 39.6 "slowhot (planted)"] noise_in [list NOTMEASURED "" ""]]
    set t1 [unmet::text [unmet::lines [dict create sch $bad] $items]]
    set ok [expr {$t0 eq "UNMET: none"
        && [regexp -line {^  row gain_range \(schematic\): FAIL, measured 39.6 dB \(limit >= 40 dB.*slowhot \(planted\)} $t1]
        && [regexp -line {^  row noise_in \(schematic\): not measured} $t1]
        && [regexp -line {^  row t_gain \(R\+C extraction\): not measured in this run} $t1]
        && [regexp -line {^  open cascade: } $t1] && [regexp -line {^  open attenuator: } $t1] && [regexp -line {^  open pvt_full: } $t1]}]
    list $ok "all met: '$t0'; planted: [llength [split $t1 \n]] lines, gain_range/noise_in/pex_rc/cascade/attenuator/pvt_full [expr {$ok ? "listed" : "NOT all listed:\n$t1"}]"
}

# ---------------------------------------------------------------- what the spec check prepares, against spec/
# bench.inc of a prepared run folder -> dict: libs {lib section ...} temp T param {k v} csparam {k v}
proc scope::inc {dir} {
    set fh [open [file join $dir bench.inc]]; set t [read $fh]; close $fh
    set d [dict create libs {} temp "" param {} csparam {}]
    foreach l [split $t \n] {
        if {[regexp {^\.lib (\S+) (\S+)$} $l -> lib sec]} { dict lappend d libs $lib $sec }
        if {[regexp {^\.temp (\S+)$} $l -> tc]} { dict set d temp $tc }
        if {[regexp {^\.(c?s?param) (\w+)=(\S+)$} $l -> kind k v]} { dict set d $kind $k $v }
    }
    return $d
}
proc scope::plan {} {
    if {[info exists ::scope_plan]} { return $::scope_plan }
    lassign [runscript scripts/spec_check.tcl {*}$::spec_args(sch) --plan --tag plan] code out
    if {$code != 0} { error "spec_check --plan: exit $code: [lindex [split [string trim $out] \n] end]" }
    set p {}
    foreach {- b d} [regexp -all -inline -line {^PLAN (\S+) (\S+)$} $out] { lappend p $b $d }
    set ::scope_plan $p
    return $p
}
proc scope::num_eq {a b} { expr {[string is double -strict $a] && [string is double -strict $b] && abs($a-$b) <= 1e-9*max(abs($a),abs($b),1e-30)} }

test config_ci_corners {
    spec::load
    set want [spec::corners]
    set errs [scope::corner_errs [scope::plan] $want]
    set temps [lsort -unique -real [lmap c $want {lindex $c 4}]]
    list [expr {$errs eq {}}] [expr {$errs eq {} ? "every bench prepared at spec/'s [llength $want] CI corners ([join [spec::corner_names] {, }]), temperatures [join $temps /] C" : [join $errs {; }]}]
}
test gate_config_corner_changed {
    # the comparison itself: against a CI set with one temperature moved (slow-hot at 120 C) or a corner dropped,
    # the runs prepared from spec/ must be found different
    spec::load
    set want [spec::corners]
    set moved [lreplace $want 1 1 [lreplace [lindex $want 1] 4 4 120]]
    set dropped [lrange $want 0 end-1]
    set e1 [scope::corner_errs [scope::plan] $moved]; set e2 [scope::corner_errs [scope::plan] $dropped]
    list [expr {[llength $e1] > 0 && [llength $e2] > 0}] "moved temperature: [llength $e1] finding(s); dropped corner: [llength $e2] finding(s)"
}
# what the prepared runs' bench.inc say against a CI corner list: a list of findings (empty when they agree)
proc scope::corner_errs {plan want} {
    set errs {}
    set per [dict create]
    foreach {b d} $plan {
        if {$b in {mc mc_wake}} continue
        set I [scope::inc $d]
        set libs [dict get $I libs]
        set c [list [dict get $libs cornerHBT.lib] [dict get $libs cornerMOShv.lib] [dict get $libs cornerRES.lib] [dict get $libs cornerCAP.lib] [dict get $I temp]]
        dict lappend per $b $c
    }
    foreach b {op ac_vctrl noise sparam ac_hpf tran_wake} {
        if {![dict exists $per $b]} { lappend errs "bench $b not prepared"; continue }
        set got [lsort -unique [dict get $per $b]]
        if {$got ne [lsort -unique $want]} { lappend errs "$b runs {$got}" }
    }
    # the brief's temperatures are all in the CI set; at least two corners besides typical
    set temps [lsort -unique -real [lmap c $want {lindex $c 4}]]
    foreach k {temp_min temp_typ temp_max} { if {[lsearch -real $temps [spec::cond $k]] < 0} { lappend errs "$k [spec::cond $k] C not in the CI corners" } }
    if {[llength $want] < 3} { lappend errs "only [llength $want] CI corners" }
    if {[lindex $want 0] ne {hbt_typ mos_tt res_typ cap_typ 27}} { lappend errs "the first CI corner is not the typical one" }
    return $errs
}

test config_mc_seeds {
    spec::load
    set n [expr {int([spec::cond mc_samples_ci])}]; set s0 [expr {int([spec::cond mc_seed0])}]
    set nw [expr {int([spec::cond mc_wake_ci])}]
    set seeds {}; set wseeds {}; set errs {}
    foreach {b d} [scope::plan] {
        if {$b ni {mc mc_wake}} continue
        set I [scope::inc $d]
        set cs [dict get $I csparam]
        for {set s [dict get $cs seed0]} {$s <= [dict get $cs seed1]} {incr s} { lappend [expr {$b eq "mc" ? "seeds" : "wseeds"}] $s }
        set secs [dict get $I libs]
        foreach {lib sec} $secs { if {![string match *_mismatch $sec]} { lappend errs "$b $d: $lib $sec without mismatch" } }
        if {[lmap {l s} $secs {regsub {_mismatch$} $s ""}] ne [lrange [lindex [spec::corners] 0] 0 3] || [dict get $I temp] != [lindex [spec::corners] 0 4]} { lappend errs "$b not at the typical corner" }
        if {$b eq "mc" && [dict get $cs npts] != [spec::cond vctrl_points]} { lappend errs "mc gain curves on [dict get $cs npts] settings" }
    }
    set want {}; for {set s $s0} {$s < $s0 + $n} {incr s} { lappend want $s }
    set wwant [lrange $want 0 [expr {$nw - 1}]]
    if {[lsort -integer $seeds] ne $want} { lappend errs "MC seeds [lsort -integer $seeds] (spec/: $s0..[expr {$s0+$n-1}])" }
    if {[lsort -integer $wseeds] ne $wwant} { lappend errs "wake-up MC seeds [lsort -integer $wseeds] (spec/: the first $nw)" }
    # the brief: 30 seeded samples in CI, more in make mc-long
    if {$n < 30} { lappend errs "mc_samples_ci $n < the brief's 30" }
    if {[spec::cond mc_samples_long] <= $n} { lappend errs "mc_samples_long [spec::cond mc_samples_long] is not more than mc_samples_ci" }
    list [expr {$errs eq {}}] [expr {$errs eq {} ? "MC seeds $s0..[expr {$s0+$n-1}] ($n samples, mismatch sections, typical corner), wake-up seeds $wwant; mc-long [expr {int([spec::cond mc_samples_long])}]" : [join $errs {; }]}]
}

test config_conditions {
    spec::load
    set errs {}; set n 0
    set want0 [dict create param [dict create vdd_v [spec::cond vdd] en_v [spec::cond en_high] cload [spec::cond cload] rsrc [spec::cond rsrc] t_en [spec::cond t_en] f_wake [spec::cond f_wake]] \
        csparam [dict create vctrl_min [spec::cond vctrl_min] vctrl_max [spec::cond vctrl_max] f_mid [spec::cond f_mid]]]
    foreach {b d} [scope::plan] {
        set I [scope::inc $d]
        set want $want0
        # the wake-up Monte Carlo runs at maximum gain only: its control voltage is vctrl_w
        if {$b eq "mc_wake"} { dict set want csparam [dict create vctrl_w [spec::cond vctrl_max]] }
        foreach kind {param csparam} {
            dict for {k v} [dict get $want $kind] {
                if {![dict exists $I $kind $k]} { lappend errs "$b: no $kind $k"; continue }
                if {![scope::num_eq [dict get $I $kind $k] $v]} { lappend errs "$b: $kind $k=[dict get $I $kind $k] (spec/: $v)" }
                incr n
            }
        }
        set cs [dict get $I csparam]
        if {$b in {ac_vctrl mc} && [dict get $cs npts] != [spec::cond vctrl_points]} { lappend errs "$b: npts [dict get $cs npts] (spec/: [spec::cond vctrl_points])" }
        if {$b in {tran_wake mc_wake} && ![scope::num_eq [dict get $cs t_stop] [expr {[spec::cond t_en] + [spec::cond wake_span]}]]} { lappend errs "$b: t_stop [dict get $cs t_stop]" }
        # the band of each figure: the gain sweep, the S11 band, the high-pass sweep's start, the noise band
        set bands [dict create ac_vctrl {f_ac_start f_ac_stop} mc {f_ac_start f_ac_stop} sparam {s11_fmin s11_fmax} ac_hpf {hpf_fmin} noise {noise_fmin noise_fmax}]
        if {[dict exists $bands $b]} {
            foreach k [dict get $bands $b] { if {![dict exists $cs $k] || ![scope::num_eq [dict get $cs $k] [spec::cond $k]]} { lappend errs "$b: $k [expr {[dict exists $cs $k] ? [dict get $cs $k] : {missing}}] (spec/: [spec::cond $k])" } }
        }
    }
    if {[spec::cond vctrl_points] < 21} { lappend errs "vctrl_points [spec::cond vctrl_points] < 21" }
    set errs [lsort -unique $errs]
    list [expr {$errs eq {} && $n > 0}] [expr {$errs eq {} ? "$n parameter values of the prepared runs = spec/ (supply, EN, load, source, VCTRL range and $::spec::cond(vctrl_points) settings, f_mid, sweep band, wake-up timing)" : [join [lrange $errs 0 5] {; }]}]
}

test config_limits_not_eased {
    spec::load
    set bad {}
    foreach r $::spec::rows {
        set bo [spec::get $r brief_op]; set bv [spec::get $r brief_value]; set lo [spec::get $r op]; set lv [spec::get $r value]
        set strict [expr {$bo in {>= >} ? ($lo in {>= >} && ($lv > $bv || ($lv == $bv && !($bo eq ">" && $lo eq ">=")))) : ($lo in {<= <} && ($lv < $bv || ($lv == $bv && !($bo eq "<" && $lo eq "<="))))}]
        if {!$strict} { lappend bad "$r $lo$lv vs brief $bo$bv" }
    }
    list [expr {$bad eq {}}] "[llength $::spec::rows] limits equal to or stricter than the brief's figure[expr {$bad eq {} ? "" : "; eased: $bad"}]"
}

# ---------------------------------------------------------------- no script keeps a corner, temperature or count
# of its own: the kit's corner section names, the brief's temperatures and sample counts live in spec/ (and the
# corner names of the kit's libraries in scripts/lib/env.tcl, the one list the runner validates against)
proc scope::literals {text file} {
    set hits {}; set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^\s*(#|\*|//)} $line]} continue
        if {[regexp {(^|[\s\{\(\"=])(-40|125)([^0-9.eE]|$)} $line]
            || [regexp {\m(hbt|mos|res|cap)_(typ|tt|ss|ff|sf|fs|wcs|bcs)\M} $line]
            || [regexp -- {--mc(-wake)?\s+[0-9]|--npts\s+[0-9]|seed0\s+1\M} $line]} { lappend hits "$file:$n" }
    }
    return $hits
}
test config_no_literals {
    set files {}
    foreach pat {scripts/*.tcl scripts/lib/*.tcl scripts/*.py scripts/*.mk bench/*.ctl analysis/*.tcl views/*.tcl views/*.mk cace/*.mk layout/*.mk Makefile tests/t_*.tcl} {
        foreach f [glob -nocomplain -directory $::root $pat] { lappend files $f }
    }
    set hits {}
    foreach f [lsort -unique $files] {
        set rel [string range $f [string length $::root]+1 end]
        # the one list of the kit's corner names, and the tests that hold spec/ to the brief's own figures
        if {$rel in {scripts/lib/env.tcl tests/t_10_spec.tcl tests/t_12_scope.tcl tests/t_20_env.tcl}} continue
        set fh [open $f]; set t [read $fh]; close $fh
        lappend hits {*}[scope::literals $t $rel]
    }
    # the scan finds a planted literal of each kind
    set planted [llength [scope::literals "set temps {-40 27 125}\nset c {hbt_wcs mos_ss res_wcs cap_wcs 125}\nspec_check.tcl --mc-wake 4\n" planted]]
    list [expr {$hits eq {} && $planted == 3}] "[llength $files] files scanned; literal corners/temperatures/counts: [expr {$hits eq {} ? "none" : [join $hits {, }]}]; planted: $planted of 3 found"
}

test config_not_measured_fails {
    # a spec check that measures nothing must exit non-zero; only --partial (part of the table asked for) exits 0
    lassign [runscript scripts/spec_check.tcl --corners none --tag notmeasured] c1 o1
    lassign [runscript scripts/spec_check.tcl --corners none --tag notmeasured --partial] c2 o2
    set n [regexp -all -line {not measured\s+--} $o1]
    list [expr {$c1 == 1 && $c2 == 0 && $n == [llength $::spec::rows]}] "nothing measured: exit $c1 ($n rows not measured); with --partial: exit $c2"
}
