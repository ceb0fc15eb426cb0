# Hand-over views (views/README.md): the symbol, the LEF against the layout and the symbol, the Verilog-A model
# against the R+C extraction on the same AC bench. Needs the layout and extraction (`make pex`, run here when the
# extracted netlist is missing) and OpenVAF; `make views-check` runs only these tests.
foreach f {bench measure} { source [file join $root scripts lib $f.tcl] }
source [file join $root views views_lib.tcl]

namespace eval views_t {}
# pins of an xschem symbol: list of name dir
proc views_t::sympins {file} {
    set fh [open $file]; set t [read $fh]; close $fh
    set l {}
    foreach {- n d} [regexp -all -inline {\{name=(\S+) dir=(\S+)\}} $t] { lappend l $n $d }
    return $l
}
# LEF reader: dict with size {w h}, pins {name {dir use {{layer x0 y0 x1 y1} ...}}}, obs {layers}
proc views_t::lef {file} {
    set fh [open $file]; set t [read $fh]; close $fh
    set d [dict create macro "" size {} pins {} obs {}]
    set pin ""; set layer ""; set inobs 0
    foreach line [split $t \n] {
        set w [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $w 0] {
            MACRO { dict set d macro [lindex $w 1] }
            SIZE { dict set d size [list [lindex $w 1] [lindex $w 3]] }
            PIN { set pin [lindex $w 1]; dict set d pins $pin [list "" "" {}] }
            DIRECTION { if {$pin ne ""} { dict set d pins $pin [lreplace [dict get $d pins $pin] 0 0 [lindex $w 1]] } }
            USE { if {$pin ne ""} { dict set d pins $pin [lreplace [dict get $d pins $pin] 1 1 [lindex $w 1]] } }
            LAYER { set layer [lindex $w 1]; if {$inobs} { dict set d obs [lsort -unique [concat [dict get $d obs] $layer]] } }
            RECT {
                if {$pin ne "" && !$inobs} {
                    set p [dict get $d pins $pin]
                    dict set d pins $pin [lreplace $p 2 2 [concat [lindex $p 2] [list [list $layer {*}[lrange $w 1 4]]]]]
                }
            }
            OBS { set inobs 1; set pin "" }
            END { if {[lindex $w 1] eq $pin} { set pin "" } }
        }
    }
    return $d
}
# the extraction the comparison runs on; `make pex` when it is missing
proc views_t::need_pex {} {
    if {![file readable $vw::rc]} {
        if {[catch {exec make -C $::root -s pex 2>@1} msg]} { error "make pex failed: [lindex [split $msg \n] end]" }
    }
    return $vw::rc
}

test views_symbol {
    set sym [file join $::root xschem vga_core.sym]
    set got [views_t::sympins $sym]
    set want {inp in inn in vctrl in en in outp out outn out VDD inout VSS inout}
    # the generator's symbol (scratch folder) is the committed one
    set g [file join [env::build views gen_t] ]
    catch {exec tclsh [file join $::root xschem gen all.tcl] $g 2>@1}
    set same [expr {[file exists $g/vga_core.sym] && [views_t::sympins $g/vga_core.sym] eq $got}]
    # every bench instantiates the core through this symbol
    set nb 0; set bad {}
    foreach sch [glob -nocomplain [file join $::root bench tb_*.sch]] {
        set fh [open $sch]; set t [read $fh]; close $fh
        if {[regexp {C \{vga_core\.sym\}} $t]} { incr nb } else { lappend bad [file tail $sch] }
    }
    list [expr {$got eq $want && $same && $bad eq {} && $nb > 0}] \
        "[expr {[llength $got]/2}] pins ([join [lmap {n d} $got {set _ $n:$d}] { }]); generator [expr {$same ? "agrees" : "DIFFERS"}]; used by $nb benches[expr {$bad eq {} ? "" : ", not by $bad"}]"
}

test views_lef {
    set lf [file join $::root views vga_core.lef]
    if {![file readable $lf]} { return [list 0 "views/vga_core.lef missing (make views)"] }
    # Magic's LEF of the current layout, written anew every time (the layout is built first when needed)
    set fresh [file join $::root build views vga_core.lef]
    file delete $fresh
    if {[catch {exec make -C $::root --no-print-directory views-lef-build 2>@1} msg]} {
        return [list 0 "make views-lef-build failed: [lindex [split [string trim $msg] \n] end]"]
    }
    if {![file readable $fresh]} { return [list 0 "make views-lef-build wrote no $fresh"] }
    set L [views_t::lef $lf]
    set errs {}
    # size vs the layout's bounding box (Magic's log of the core build)
    set log [file join $::root build layout core magic.log]
    set fh [open $log]; set t [read $fh]; close $fh
    if {![regexp -line {^CORE-AREA vga_core ([0-9.]+) x ([0-9.]+) um} $t -> bw bh]} { return [list 0 "no CORE-AREA line in $log"] }
    lassign [dict get $L size] lw lh
    if {[dict get $L macro] ne "vga_core"} { lappend errs "macro '[dict get $L macro]'" }
    if {$lw eq "" || abs($lw-$bw) > 0.005 || abs($lh-$bh) > 0.005} { lappend errs "SIZE $lw x $lh vs layout $bw x $bh" }
    # pins vs the symbol: names, direction, use; geometry on metal, inside the macro, reaching its edge
    set sym [views_t::sympins [file join $::root xschem vga_core.sym]]
    set want [lsort [lmap {n d} $sym {set n}]]
    set have [lsort [dict keys [dict get $L pins]]]
    if {$want ne $have} { lappend errs "pins $have vs symbol $want" }
    foreach {n d} $sym {
        if {![dict exists $L pins $n]} continue
        lassign [dict get $L pins $n] dir use rects
        set wd [dict get {in INPUT out OUTPUT inout INOUT} $d]
        set wu [expr {$n eq "VDD" ? "POWER" : ($n eq "VSS" ? "GROUND" : "SIGNAL")}]
        if {$dir ne $wd} { lappend errs "$n DIRECTION $dir (symbol $d)" }
        if {$use ne $wu} { lappend errs "$n USE $use (want $wu)" }
        if {![llength $rects]} { lappend errs "$n has no port shape"; continue }
        set edge 0
        foreach r $rects {
            lassign $r ly x0 y0 x1 y1
            if {![regexp {^(Metal[1-5]|TopMetal[12])$} $ly]} { lappend errs "$n on $ly" }
            if {$x0 < -1e-6 || $y0 < -1e-6 || $x1 > $lw+1e-6 || $y1 > $lh+1e-6} { lappend errs "$n outside the macro" }
            if {$x0 < 0.5 || $y0 < 0.5 || $x1 > $lw-0.5 || $y1 > $lh-0.5} { set edge 1 }
        }
        if {!$edge} { lappend errs "$n does not reach the macro edge" }
        set lay($n) [lsort -unique [lmap r $rects {lindex $r 0}]]
    }
    foreach m {Metal1 Metal2 Metal3 Metal4} { if {$m ni [dict get $L obs]} { lappend errs "no $m obstruction" } }
    # the committed copy is the one Magic writes from the current layout
    set a [read [set f [open $fresh]]][close $f]; set b [read [set f [open $lf]]][close $f]
    set note ""
    if {$a ne $b} {
        set la [split $a \n]; set lb [split $b \n]; set k 0
        while {$k < [llength $la] && [lindex $la $k] eq [lindex $lb $k]} { incr k }
        lappend errs "views/vga_core.lef differs from Magic's LEF of the current layout (build/views/vga_core.lef) from line [expr {$k+1}]: '[string trim [lindex $lb $k]]' vs '[string trim [lindex $la $k]]' (make views)"
    } else { set note "; = Magic's LEF of the current layout" }
    list [expr {$errs eq {}}] [expr {$errs eq {} ?
        "SIZE $lw x $lh um = layout bbox; [llength $have] pins = symbol (dir/use), [join [lmap n $have {set _ "$n:[join $lay($n) +]"}] { }]; OBS [join [dict get $L obs] +]$note" :
        [join $errs {; }]}]
}

test views_model_vs_extraction { views_t::model_vs_extraction }
proc views_t::model_vs_extraction {} {
    spec::load
    set rc [views_t::need_pex]
    vw::osdi
    set npts [expr {int([spec::cond vctrl_points])}]
    set cs [dict create vctrl_min [spec::cond vctrl_min] vctrl_max [spec::cond vctrl_max] npts $npts f_mid [spec::cond f_mid]]
    set t0 [clock seconds]
    set de [vw::prepare $rc views_test ac_vctrl core {} $cs ""]
    set dm [vw::prepare model views_test_model ac_vctrl core {} $cs ""]
    set r [with_env [list BENCH_JOBS [expr {[info exists ::env(BENCH_JOBS)] ? $::env(BENCH_JOBS) : 2}]] { bench::run [list $de $dm] }]
    foreach {k d} [list extraction $de model $dm] {
        lassign [dict get $r $d] st out
        if {$st ne "ok"} { return [list 0 "$k: $out"] }
        set rows($k) [vw::ac_rows $out]
    }
    set n [llength $rows(extraction)]
    if {$n < 21 || [llength $rows(model)] != $n} { return [list 0 "settings: extraction $n, model [llength $rows(model)] (need >= 21 each)"] }
    set worst 0; set wvc ""; set bwd 0; set bvc ""; set bwe ""; set bwm ""
    foreach a $rows(extraction) b $rows(model) {
        lassign $a vc ge be; lassign $b vm gm bm
        if {abs($vc-$vm) > 1e-9} { return [list 0 "VCTRL grids differ ($vc, $vm)"] }
        set d [expr {$gm-$ge}]
        if {abs($d) > abs($worst)} { set worst $d; set wvc $vc }
        if {[env::num $be] && [env::num $bm] && abs($bm/$be-1) >= abs($bwd)} { set bwd [expr {$bm/$be-1}]; set bvc $vc; set bwe $be; set bwm $bm }
    }
    set bemin [tcl::mathfunc::min {*}[lmap a $rows(extraction) {expr {[env::num [lindex $a 2]] ? [lindex $a 2] : [continue]}}]]
    set bmmin [tcl::mathfunc::min {*}[lmap a $rows(model) {expr {[env::num [lindex $a 2]] ? [lindex $a 2] : [continue]}}]]
    set info [vw::fitinfo]
    set md5 [vw::fingerprint $rc]
    set fitted [expr {[dict exists $info fitted_to] && [lindex [dict get $info fitted_to] 2] eq $md5 ? "fitted to these devices" : "fitted to another device list (design changed: make views-fit)"}]
    set tol [spec::cond model_gain_tol]
    list [views_t::agree $worst 0 $tol 0] [format "worst gain difference %.3f dB (VCTRL %s V) over %d settings, limit %g dB; bandwidth difference max %+.1f %% (VCTRL %s V: model %.3g, extraction %.3g GHz), lowest bw model %.3g vs extraction %.3g GHz; %s; %d s" \
        [expr {abs($worst)}] $wvc $n $tol [expr {100*$bwd}] $bvc [expr {$bwm/1e9}] [expr {$bwe/1e9}] [expr {$bmmin/1e9}] [expr {$bemin/1e9}] $fitted [expr {[clock seconds]-$t0}]]
}

# The model's figures on the noise, high-pass, operating-point and wake-up benches against a fresh run of the R+C
# extraction on the same benches (never against numbers the fit wrote); tolerances from spec/ (model_*_tol).
test views_model_figures { views_t::model_figures }
proc views_t::model_figures {} {
    spec::load
    vw::osdi
    set rc [vw::rc_with_p [views_t::need_pex]]
    set cs [dict create vctrl_min [spec::cond vctrl_min] vctrl_max [spec::cond vctrl_max] npts 5 f_mid [spec::cond f_mid]]
    set ten [spec::cond t_en]
    set wover [dict create t_en $ten vin_wake [expr {[spec::cond vin_wake]/2.0}]]
    set wcs [dict merge $cs [dict create vctrl_w [spec::cond vctrl_max] t_stop [expr {$ten + [spec::cond wake_span]}]]]
    set t0 [clock seconds]
    set J [dict create]
    foreach {who kind tag} [list model model views_test_model extraction $rc views_test_rc] {
        dict set J $who noise [vw::prepare $kind $tag noise core {} $cs max]
        dict set J $who hpf [vw::prepare $kind $tag ac_hpf core {} $cs ""]
        dict set J $who op [vw::prepare $kind $tag op core {} $cs ""]
        dict set J $who wake [vw::prepare $kind $tag tran_wake wake $wover $wcs max]
    }
    set dirs [concat [dict values [dict get $J model]] [dict values [dict get $J extraction]]]
    set r [with_env [list BENCH_JOBS [expr {[info exists ::env(BENCH_JOBS)] ? $::env(BENCH_JOBS) : 2}]] { bench::run $dirs }]
    foreach who {model extraction} {
        dict for {k d} [dict get $J $who] { lassign [dict get $r $d] st out; if {$st ne "ok"} { return [list 0 "$who $k: $out"] }; set O($who,$k) $out }
        set en($who) [vw::interp_log [env::rows $O($who,noise) ROW] [spec::cond f_mid]]
        set fhp($who) [dict get [vw::res $O($who,hpf)] fhp]
        set idd($who) [dict get [vw::res $O($who,op)] idd_on_max]
        set tg($who) [lindex [measure::wake [file join [dict get $J $who wake] wake.txt] $ten [spec::cond f_wake]] 0]
    }
    set bad {}
    foreach {q tol rel} [list en [spec::cond model_noise_tol] 1 fhp [spec::cond model_fhp_tol] 1 idd [spec::cond model_idd_tol] 1 tg [spec::cond model_tgain_tol] 0] {
        set m [set ${q}(model)]; set e [set ${q}(extraction)]
        if {![views_t::agree $m $e $tol $rel]} { lappend bad "$q model [format %.4g $m], extraction [format %.4g $e] (tolerance $tol[expr {$rel ? { relative} : {}}])" }
    }
    list [expr {$bad eq {}}] [format "model / fresh extraction: noise %.2f/%.2f nV/rtHz, f_hpf %.3g/%.3g kHz, I(VDD) %.3f/%.3f mA, t_gain %.2f/%.2f us; %s; %d s" \
        [expr {$en(model)*1e9}] [expr {$en(extraction)*1e9}] [expr {$fhp(model)/1e3}] [expr {$fhp(extraction)/1e3}] [expr {$idd(model)*1e3}] [expr {$idd(extraction)*1e3}] \
        [expr {$tg(model)*1e6}] [expr {$tg(extraction)*1e6}] [expr {$bad eq {} ? "within spec/'s model tolerances" : "outside: [join $bad {, }]"}] [expr {[clock seconds]-$t0}]]
}

# model m against extraction e: |m - e| <= tol (rel 0) or |m/e - 1| <= tol (rel 1); a non-number never agrees
proc views_t::agree {m e tol rel} {
    if {![env::num $m] || ![env::num $e] || ($rel && $e == 0)} { return 0 }
    set d [expr {$rel ? abs($m/$e - 1) : abs($m - $e)}]
    expr {$d <= $tol}
}
test gate_views_agree {
    # every model tolerance of spec/ just inside and just past, both signs; nan fails
    spec::load
    set bad {}
    foreach {k rel} {model_gain_tol 0 model_noise_tol 1 model_fhp_tol 1 model_idd_tol 1 model_tgain_tol 0} {
        set tol [spec::cond $k]
        foreach s {1 -1} {
            set ein [expr {$rel ? 1.0 : 0.0}]
            set in [expr {$ein + $s*0.99*$tol}]; set out [expr {$ein + $s*1.01*$tol}]
            if {![views_t::agree $in $ein $tol $rel]} { lappend bad "$k $s inside" }
            if {[views_t::agree $out $ein $tol $rel]} { lappend bad "$k $s past" }
        }
        if {[views_t::agree nan 1.0 $tol $rel]} { lappend bad "$k nan" }
    }
    list [expr {$bad eq {}}] [expr {$bad eq {} ? "5 model tolerances: 1 % inside agrees, 1 % past fails, both signs; nan fails" : "wrong: $bad"}]
}
