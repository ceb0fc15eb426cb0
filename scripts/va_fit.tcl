#!/usr/bin/env tclsh
# va_fit.tcl -- fit the parameters of the Verilog-A view (views/vga_core.va) from simulations of the extracted
# netlist on the project's own benches, write them to views/vga_core_model.spice (the drop-in `.subckt vga_core`
# wrapper with the fitted .model card), then run the model on the same benches and report the agreement.
#
# Usage: tclsh scripts/va_fit.tcl ?--dut rc|c|FILE? ?--out FILE? ?--no-wake?
#   --dut      the netlist fitted to: rc (default) build/layout/core/vga_core_pex_rc.spice, c the C-only one, or
#              any file defining `.subckt vga_core`
#   --out      parameter file to write (default views/vga_core_model.spice)
#   --no-wake  skip the (slow, ~4 min) extracted wake-up run; the wake-up parameters of the existing file are kept
#   --reuse    fit again from the outputs of the last extracted runs in build/bench/views_fit (no simulation)
#
# Which parameter comes from which bench (typical corner, 27 C, conditions from spec/vga_core_spec.md):
#   fit_ac (views/fit_ac.ctl on tb_core: the ac_vctrl bench's netlist and bench.inc, full responses at the 13
#          knots; a 1 A test source for the output impedance)   g0..g12, f0..f12, q0..q12, rin, cin, rout, cside
#   ac_hpf                                                      fhp
#   noise at VCTRL max and at VCTRL min                         en_in, en_out
#   op                                                          vicm, vocm, dvoff, ion_min, ion_max, ioff
#   tran_wake at VCTRL max (tb_wake)                            td_on, tau_on, tfs, fhp_fs, vk0, tau0, vk, tau_k
#   ac_vctrl (25 settings)                                      not fitted: the reference of the agreement report
set root [file dirname [file dirname [file normalize [info script]]]]
foreach f {env spec bench measure} { source [file join $root scripts lib $f.tcl] }
source [file join $root views views_lib.tcl]

proc fmt {x} { return [format %.6g $x] }
proc db {x} { return [expr {20.0*log10($x)}] }

# ------------------------------------------------------------------ fits
# second-order section of one knot: for each q the f0 that puts the model's -3 dB point on the measured one; the q
# with the least rms shape error (dB, relative to f_mid) from f_mid to 2 x bw wins (grid, then golden section)
proc fit_knot {rows fmid fhp fo} {
    set bw [vw::data_bw $rows $fmid]
    if {$bw eq "nan"} { return [list nan 10e9 0.7071 nan] }
    set gm [vw::interp_log $rows $fmid]
    set pts {}
    foreach r $rows { lassign $r f g; if {$f >= $fmid && $f <= 2.0*$bw} { lappend pts [list $f [expr {$g - $gm}]] } }
    set cost [list apply {{pts fmid fhp fo bw q} {
        # f0 by bisection: the -3 dB point grows with f0
        set lo [expr {$bw/30.0}]; set hi [expr {$bw*30.0}]
        for {set i 0} {$i < 50} {incr i} {
            set m [expr {sqrt($lo*$hi)}]
            if {[vw::shape_bw $fmid $fhp $m $q $fo] < $bw} { set lo $m } else { set hi $m }
        }
        set f0 [expr {sqrt($lo*$hi)}]
        set r0 [vw::shape $fmid $fhp $f0 $q $fo]
        set s 0.0
        foreach p $pts { lassign $p f g; set e [expr {20.0*log10([vw::shape $f $fhp $f0 $q $fo]/$r0) - $g}]; set s [expr {$s + $e*$e}] }
        return [list [expr {sqrt($s/max(1,[llength $pts]))}] $f0]
    }} $pts $fmid $fhp $fo $bw]
    set best ""
    for {set i 0} {$i <= 40} {incr i} {
        set q [expr {0.3*pow(40.0, $i/40.0)}]
        lassign [{*}$cost $q] e f0
        if {$best eq "" || $e < [lindex $best 0]} { set best [list $e $f0 $q $i] }
    }
    # golden section in ln q around the best grid point
    set i [lindex $best 3]
    set a [expr {log(0.3) + ($i-1)*log(40.0)/40.0}]; set b [expr {log(0.3) + ($i+1)*log(40.0)/40.0}]
    set gr [expr {(sqrt(5.0)-1.0)/2.0}]
    for {set it 0} {$it < 25} {incr it} {
        set c [expr {$b - $gr*($b-$a)}]; set d [expr {$a + $gr*($b-$a)}]
        if {[lindex [{*}$cost [expr {exp($c)}]] 0] < [lindex [{*}$cost [expr {exp($d)}]] 0]} { set b $d } else { set a $c }
    }
    set q [expr {exp(($a+$b)/2.0)}]
    lassign [{*}$cost $q] e f0
    if {$e > [lindex $best 0]} { lassign $best e f0 q }
    return [list $bw $f0 $q $e]
}

# log-linear regression of |m| against t over the points after the peak from 80 % down to 5 % of it:
# returns {amplitude at t = tref (signed as the peak), time constant} or {} when there are too few points
proc decay_fit {pts tref} {
    set pk 0.0; set tp 0.0
    foreach p $pts { lassign $p t m; if {abs($m) > abs($pk)} { set pk $m; set tp $t } }
    set sx 0; set sy 0; set sxx 0; set sxy 0; set n 0
    foreach p $pts {
        lassign $p t m
        if {$t < $tp || abs($m) > 0.8*abs($pk) || abs($m) < 0.05*abs($pk) || $m*$pk <= 0} continue
        set x [expr {$t - $tref}]; set y [expr {log(abs($m))}]
        set sx [expr {$sx+$x}]; set sy [expr {$sy+$y}]; set sxx [expr {$sxx+$x*$x}]; set sxy [expr {$sxy+$x*$y}]; incr n
    }
    if {$n < 3 || ($n*$sxx - $sx*$sx) <= 0} { return [list $pk 0.1e-6] }
    set sl [expr {($n*$sxy - $sx*$sy)/($n*$sxx - $sx*$sx)}]
    if {$sl >= 0} { return [list $pk 10e-6] }
    set ic [expr {($sy - $sl*$sx)/$n}]
    return [list [expr {($pk > 0 ? 1.0 : -1.0)*exp($ic)}] [expr {-1.0/$sl}]]
}

# Wake-up fit from the extracted max-gain waveform (sine envelope and mean, one-period windows every T/10).
# The extracted core shows: an output offset at EN rising that the loop removes with the fast-settle switch on
# (vk0, tau0); a step of the offset when the switch opens (tfs) that the slow loop removes (vk, tau_k); a lower
# gain at f_wake while the switch is on (the loop's corner is higher: fhp_fs); the gain envelope (td_on, tau_on).
proc fit_wake {file ten fw fhp} {
    set env [vw::envelope $file $fw]
    set T [expr {1.0/$fw}]
    set tail [lrange $env end-40 end]
    set af 0.0; set of 0.0
    foreach e $tail { set af [expr {$af + [lindex $e 2]/[llength $tail]}]; set of [expr {$of + [lindex $e 1]/[llength $tail]}] }
    # the switch opening: the largest change of the mean over one period, once the offset at EN rising has decayed
    # to 5 % of its peak (before that, its own decay is the largest change)
    set pk0 0.0
    foreach e $env { if {[lindex $e 0] >= $ten} { set pk0 [expr {max($pk0, abs([lindex $e 1]))}] } }
    set tq ""
    foreach e $env { if {[lindex $e 0] >= $ten + 2*$T && abs([lindex $e 1]) < 0.05*$pk0} { set tq [lindex $e 0]; break } }
    if {$tq eq ""} { set tq [expr {$ten + 2*$T}] }
    set st 0.0; set tk ""
    for {set i 0} {$i + 10 < [llength $env]} {incr i} {
        lassign [lindex $env $i] ta ma; lassign [lindex $env $i+10] tb mb
        if {$ta < $tq} continue
        if {abs($mb-$ma) > abs($st)} { set st [expr {$mb-$ma}]; set tk [expr {($ta+$tb)/2.0}] }
    }
    set d [dict create ref_af $af ref_of $of]
    if {abs($st) < 5e-3} { set tk [lindex $env end 0]; dict set d tfs 0.0; dict set d vk 0.0; dict set d tau_k 0.5e-6 } else {
        dict set d tfs [expr {$tk - $ten}]
        lassign [decay_fit [lmap e $env {expr {[lindex $e 0] >= $tk ? [lrange $e 0 1] : [continue]}}] $tk] vk tau_k
        dict set d vk $vk; dict set d tau_k $tau_k
    }
    # offset at EN rising, removed during the fast-settle interval
    set pre [lmap e $env {expr {[lindex $e 0] >= $ten + $T && [lindex $e 0] < $tk - $T ? [lrange $e 0 1] : [continue]}}]
    set p0 [tcl::mathfunc::max 0.0 {*}[lmap p $pre {expr {abs([lindex $p 1])}}]]
    if {$p0 > 5e-3} { lassign [decay_fit $pre $ten] vk0 tau0 } else { set vk0 0.0; set tau0 0.1e-6 }
    dict set d vk0 $vk0; dict set d tau0 $tau0
    # amplitude just before the switch opens vs final -> the high-pass corner while it is on
    set as [lmap e $env {expr {[lindex $e 0] >= $tk - 3*$T && [lindex $e 0] <= $tk - $T ? [lindex $e 2] : [continue]}}]
    set afs [expr {[llength $as] ? [lindex [lsort -real $as] [expr {[llength $as]/2}]] : $af}]
    set r [expr {$afs/$af * $fw/sqrt($fw*$fw + $fhp*$fhp)}]
    dict set d fhp_fs [expr {$r >= 0.999 ? $fhp : $fw*sqrt(1.0/($r*$r) - 1.0)}]
    # gain envelope: first crossings of 10 % and 90 % of the fast-settle amplitude (window centres)
    set t10 ""; set t90 ""
    foreach e $env {
        lassign $e t m a
        if {$t < $ten} continue
        if {$t10 eq "" && $a >= 0.1*$afs} { set t10 $t }
        if {$t90 eq "" && $a >= 0.9*$afs} { set t90 $t; break }
    }
    if {$t10 eq "" || $t90 eq "" || $t90 <= $t10} { set tau_on 5e-9; set td 0.0 } else {
        set tau_on [expr {max(1e-9, ($t90 - $t10)/log(9.0))}]
        set td [expr {max(0.0, $t10 - $ten - $tau_on*log(1.0/0.9))}]
    }
    dict set d tau_on $tau_on; dict set d td_on $td; dict set d ref_afs $afs
    return $d
}

env::main {
    env::kit
    spec::load
    set dutopt rc; set out $vw::model; set wake 1; set reuse 0
    for {set i 0} {$i < [llength $argv]} {incr i} {
        switch -- [lindex $argv $i] {
            --dut { set dutopt [lindex $argv [incr i]] }
            --out { set out [file normalize [lindex $argv [incr i]]] }
            --no-wake { set wake 0 }
            --reuse { set reuse 1 }
            default { env::die "unknown option '[lindex $argv $i]' (--dut rc|c|FILE, --out FILE, --no-wake)" }
        }
    }
    switch -- $dutopt {
        rc { set dut $vw::rc }
        c  { set dut [file join $root build layout core vga_core_pex_c.spice] }
        default { set dut [file normalize $dutopt] }
    }
    if {![file readable $dut]} { env::die "extracted netlist $dut not found (run `make pex`)" }
    set dutp [vw::rc_with_p $dut]
    set t0 [clock seconds]
    set vmin [spec::cond vctrl_min]; set vmax [spec::cond vctrl_max]
    set fmid [spec::cond f_mid]
    set cload [spec::cond cload]
    set npts [expr {int([spec::cond vctrl_points])}]
    set nk $vw::nk
    set ten [spec::cond t_en]
    set fw [spec::cond f_wake]
    set cs [dict create vctrl_min $vmin vctrl_max $vmax npts $npts f_mid $fmid]
    set csmin [dict replace $cs vctrl_max $vmin]
    set wover [dict create t_en $ten vin_wake [expr {[spec::cond vin_wake]/2.0}]]
    set wcs [dict merge $cs [dict create vctrl_w $vmax t_stop [expr {$ten + [spec::cond wake_span]}]]]

    # ---------------------------------------------------------------- extracted-netlist runs
    puts "va_fit: fitting to [file tail $dut] ([expr {$reuse ? {outputs of the last runs} : ($wake ? {with the wake-up run} : {without the wake-up run})}]; BENCH_JOBS=[expr {[info exists ::env(BENCH_JOBS)] ? $::env(BENCH_JOBS) : [exec nproc]}])"
    set J [dict create]
    if {$wake} { dict set J wake [vw::prepare $dutp views_fit tran_wake wake $wover $wcs max] }
    dict set J fitac [vw::prepare $dutp views_fit fit_ac core {} [dict merge $cs [dict create nk $nk zk0 0 zk1 [expr {($nk-1)/2}] zk2 [expr {$nk-1}]]] "" \
        [list [file join $root views fit_ac.ctl] "Iz outn outp dc 0 ac 0"]]
    dict set J ac [vw::prepare $dutp views_fit ac_vctrl core {} $cs ""]
    dict set J nmax [vw::prepare $dutp views_fit noise core {} $cs max]
    dict set J nmin [vw::prepare $dutp views_fit noise core {} $csmin min]
    dict set J hpf [vw::prepare $dutp views_fit ac_hpf core {} $cs ""]
    dict set J op [vw::prepare $dutp views_fit op core {} $cs ""]
    if {$reuse} {
        # re-fit from the outputs of the last extracted runs (development; no simulation)
        set res [dict create]
        foreach d [dict values $J] {
            if {![file exists $d/deck.log]} { env::die "--reuse: no earlier run in $d" }
            dict set res $d [list ok [read [set f [open $d/deck.log]]][close $f]]
        }
    } else {
        set res [bench::run [dict values $J]]
    }
    set O [dict create]
    dict for {k d} $J {
        lassign [dict get $res $d] st o
        if {$st ne "ok"} { env::die "extracted run $k: $o" }
        dict set O $k $o
    }
    set t_ext [expr {[clock seconds]-$t0}]

    # The knots span the active control range: above the setting where the extracted gain (25-setting sweep)
    # comes within 0.05 dB of its maximum, the curve is flat and the model holds its end value; a knot grid over
    # the whole VCTRL range put one knot interval across the sharp knee at maximum gain (0.9 dB between knots).
    # When the knee lies well inside the range the knot run is repeated on vmin..knee (one more extracted run).
    set acr [vw::ac_rows [dict get $O ac]]
    if {[llength $acr] < 5} { env::die "extracted ac_vctrl sweep: [llength $acr] settings" }
    set gmaxe [tcl::mathfunc::max {*}[lmap r $acr {lindex $r 1}]]
    set vknee $vmax
    foreach r $acr { if {[lindex $r 1] >= $gmaxe - 0.05} { set vknee [lindex $r 0]; break } }
    set vkmax $vmax
    if {$vknee < $vmax - 0.1 && !$reuse} {
        set vkmax [expr {min($vmax, $vknee + 0.05)}]
        set J2 [vw::prepare $dutp views_fit2 fit_ac core {} [dict merge $cs [dict create vctrl_max $vkmax nk $nk zk0 0 zk1 [expr {($nk-1)/2}] zk2 [expr {$nk-1}]]] "" \
            [list [file join $root views fit_ac.ctl] "Iz outn outp dc 0 ac 0"]]
        set r2 [bench::run [list $J2]]
        lassign [dict get $r2 $J2] st o
        if {$st ne "ok"} { env::die "extracted run fitac (knots to $vkmax V): $o" }
        dict set J fitac $J2
        puts "va_fit: knots on $vmin..$vkmax V (gain within 0.05 dB of its maximum from $vknee V)"
    }
    set t_ext [expr {[clock seconds]-$t0}]
    # ---------------------------------------------------------------- fit
    set P [dict create vmin $vmin vmax $vkmax]
    # op: common modes and supply current
    set R [vw::res [dict get $O op]]
    foreach k {idd_on_max idd_on_min idd_off} { if {![dict exists $R $k]} { env::die "op bench: no $k" } }
    set on [vw::nodes [dict get $O op] on_mid]; set off [vw::nodes [dict get $O op] off]
    foreach k {inp inn outp outn} { if {![dict exists $on $k]} { env::die "op bench: no node $k" } }
    dict set P vicm [expr {([dict get $on inp]+[dict get $on inn])/2.0}]
    dict set P vocm [expr {([dict get $on outp]+[dict get $on outn])/2.0}]
    dict set P dvoff [expr {[spec::cond vdd] - ([dict get $off outp]+[dict get $off outn])/2.0}]
    dict set P ion_min [dict get $R idd_on_min]; dict set P ion_max [dict get $R idd_on_max]; dict set P ioff [dict get $R idd_off]
    # input impedance: Y = 1/Z = 1/rin + j w cin, averaged over the knots (rin at f_mid, cin from f_mid to 1 GHz)
    set fd [dict get $J fitac]
    set rins {}; set cins {}; set K {}
    for {set k 0} {$k < $nk} {incr k} {
        set f [file join $fd fitac_$k]
        if {![file exists $f]} { env::die "fit_ac: $f missing (see $fd/deck.log)" }
        set rows [vw::wrdata $f]
        set resp {}
        foreach r $rows {
            lassign $r fr hr hi zr zi
            lappend resp [list $fr [db [expr {hypot($hr,$hi)}]]]
            set z2 [expr {$zr*$zr + $zi*$zi}]
            set yr [expr {$zr/$z2}]; set yi [expr {-$zi/$z2}]
            if {abs($fr/$fmid - 1) < 0.06 && ![info exists rk($k)]} { set rk($k) 1; lappend rins [expr {1.0/$yr}] }
            if {$fr >= $fmid && $fr <= 1e9} { lappend cins [expr {$yi/(2*acos(-1)*$fr)}] }
        }
        dict set K $k $resp
    }
    proc median {l} { set s [lsort -real $l]; return [lindex $s [expr {[llength $s]/2}]] }
    dict set P rin [median $rins]; dict set P cin [expr {max(0.0, [median $cins])}]
    # output impedance at three knots: Y = 1/rout + j w (cside + cload)/2
    set routs {}; set cs2 {}
    foreach k [list 0 [expr {($nk-1)/2}] [expr {$nk-1}]] {
        set f [file join $fd zout_$k]
        if {![file exists $f]} { env::die "fit_ac: $f missing" }
        set got 0
        foreach r [vw::wrdata $f] {
            lassign $r fr zr zi
            set z2 [expr {$zr*$zr + $zi*$zi}]
            set yr [expr {$zr/$z2}]; set yi [expr {-$zi/$z2}]
            if {!$got && $fr >= $fmid} { lappend routs [expr {1.0/$yr}]; set got 1 }
            if {$fr >= $fmid && $fr <= 300e6} { lappend cs2 [expr {2.0*$yi/(2*acos(-1)*$fr) - $cload}] }
        }
    }
    dict set P rout [median $routs]; dict set P cside [expr {max(0.0, [median $cs2])}]
    set fo [expr {1.0/(2*acos(-1)*[dict get $P rout]/2.0*([dict get $P cside] + $cload))}]
    # high-pass corner: invert the first-order shape for the bench's -3 dB point relative to f_mid
    set H [vw::res [dict get $O hpf]]
    if {![dict exists $H fhp] || ![env::num [dict get $H fhp]]} { env::die "ac_hpf: no corner" }
    set fhm [dict get $H fhp]
    if {$fhm*$fhm >= 0.5*$fmid*$fmid} { env::die "ac_hpf corner $fhm too close to f_mid" }
    dict set P fhp [expr {sqrt(0.5*$fhm*$fhm*$fmid*$fmid/(0.5*$fmid*$fmid - $fhm*$fhm))}]
    # knots: second-order section, then the gain that puts the model on the measured value at f_mid
    set fitlog {}
    for {set k 0} {$k < $nk} {incr k} {
        set rows [dict get $K $k]
        lassign [fit_knot $rows $fmid [dict get $P fhp] $fo] bw f0 q e
        set gm [vw::interp_log $rows $fmid]
        set g [expr {$gm - [db [vw::shape $fmid [dict get $P fhp] $f0 $q $fo]]}]
        dict set P g$k $g; dict set P f$k $f0; dict set P q$k $q
        set vc [expr {$vmin + ($vkmax-$vmin)*$k/($nk-1.0)}]
        lappend fitlog [format "  knot %2d  VCTRL %.3f V  gain %7.2f dB  bw %s  f0 %.3g Hz  q %.3f  shape rms %s dB" \
            $k $vc $gm [if {$bw eq "nan"} {string cat none} {format %.3g $bw}] $f0 $q [if {$e eq "nan"} {string cat -} {format %.2f $e}]]
    }
    # noise: en^2 = en_in^2 + (en_out/|G|)^2 at f_mid, at the two gain extremes
    set e1 [vw::interp_log [env::rows [dict get $O nmax] ROW] $fmid]
    set e2 [vw::interp_log [env::rows [dict get $O nmin] ROW] $fmid]
    set G1 [expr {pow(10, [dict get $P g[expr {$nk-1}]]/20.0)*[vw::shape $fmid [dict get $P fhp] [dict get $P f[expr {$nk-1}]] [dict get $P q[expr {$nk-1}]] $fo]}]
    set G2 [expr {pow(10, [dict get $P g0]/20.0)*[vw::shape $fmid [dict get $P fhp] [dict get $P f0] [dict get $P q0] $fo]}]
    set eo2 [expr {($e2*$e2 - $e1*$e1)/(1.0/($G2*$G2) - 1.0/($G1*$G1))}]
    set eo2 [expr {max(0.0, $eo2)}]
    dict set P en_out [expr {sqrt($eo2)}]
    dict set P en_in [expr {sqrt(max(0.0, $e1*$e1 - $eo2/($G1*$G1)))}]
    # wake-up
    if {$wake} {
        set W [fit_wake [file join [dict get $J wake] wake.txt] $ten $fw [dict get $P fhp]]
        lassign [measure::wake [file join [dict get $J wake] wake.txt] $ten $fw] tg to af of
        dict set W ref_tgain $tg; dict set W ref_toffset $to
        # The 10-90 % rise of the envelope says little about its last 0.5 dB: the extracted gain rises within tens
        # of ns but stays low by up to a dB while the large output offset at EN rising compresses it. The envelope's
        # time constant is therefore the one that puts the model's 0.5 dB settling (1 - exp(-x) = 10^(-0.5/20),
        # x = 2.88) on the extraction's measured t_gain, when that is the longer of the two.
        set x05 [expr {-log(1.0 - pow(10.0, -0.5/20.0))}]
        set tau05 [expr {($tg - [dict get $W td_on])/$x05}]
        if {$tau05 > [dict get $W tau_on]} { dict set W tau_on $tau05 }
    } else {
        set old [vw::params $out]; set oi [vw::fitinfo $out]
        set W [dict create]
        foreach k {td_on tau_on tfs fhp_fs vk0 tau0 vk tau_k} { if {![dict exists $old $k]} { env::die "--no-wake: $out has no $k" }; dict set W $k [dict get $old $k] }
        foreach k {ref_tgain ref_toffset} { dict set W $k [expr {[dict exists $oi $k] ? [lindex [dict get $oi $k] 0] : "nan"}] }
    }
    foreach k {td_on tau_on tfs fhp_fs vk0 tau0 vk tau_k} { dict set P $k [dict get $W $k] }
    dict set P ven_th [expr {[spec::cond vdd]/2.0}]

    # ---------------------------------------------------------------- extraction's reference figures
    set ext_ac [vw::ac_rows [dict get $O ac]]
    set ext_noise [vw::interp_log [env::rows [dict get $O nmax] ROW] $fmid]
    set ext_nmax 0; foreach r [env::rows [dict get $O nmax] ROW] { lassign $r f e; if {$f >= 10e6 && $f <= 1e9} { set ext_nmax [expr {max($ext_nmax,$e)}] } }

    # ---------------------------------------------------------------- write the parameter file
    set md5 [vw::fingerprint $dut]
    set head [string trim [exec git -C $root rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git -C $root status --porcelain -- design xschem layout]] eq "" ? "" : " (design sources modified)"}]
    set L {}
    lappend L "* vga_core_model.spice -- behavioural view of vga_core: the Verilog-A model views/vga_core.va (compiled by"
    lappend L "* OpenVAF to vga_core.osdi; load it with `osdi vga_core.osdi` or pre_osdi in .spiceinit) with fitted parameters."
    lappend L "* WRITTEN BY scripts/va_fit.tcl (`make views-fit`): do not edit; refit when the design or layout changes."
    lappend L "* Drop-in for `.subckt vga_core inp inn vctrl en outp outn VDD VSS` (xschem/vga_core.sym); P is the input"
    lappend L "* common-mode node, internal as in the schematic. Typical corner, 27 C, VDD 3.3 V."
    lappend L "*! fitted_to [file tail $dut] devices $md5"
    lappend L "*! design git $head$dirty"
    lappend L "*! date [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
    lappend L "*! ref_noise_fmid [fmt $ext_noise] V/rtHz (noise bench, max gain, 20 MHz)"
    lappend L "*! ref_noise_max [fmt $ext_nmax] V/rtHz (max over 10 MHz..1 GHz)"
    lappend L "*! ref_fhp [fmt $fhm] Hz (ac_hpf)"
    lappend L "*! ref_tgain [fmt [dict get $W ref_tgain]] s (tran_wake, max gain)"
    lappend L "*! ref_toffset [fmt [dict get $W ref_toffset]] s (tran_wake, max gain)"
    lappend L "*! ref_idd_on [fmt [dict get $R idd_on_max]] A (op, VCTRL max)"
    lappend L ".subckt vga_core inp inn vctrl en outp outn VDD VSS"
    lappend L "Nvga inp inn vctrl en outp outn VDD VSS P vga_core_fit"
    set card ".model vga_core_fit vga_core_va"
    set kv {}
    foreach k [concat vmin vmax [lmap i [lsort -integer [lmap x [dict keys $P g*] {string range $x 1 end}]] {set _ g$i}] \
                [lmap i [lsort -integer [lmap x [dict keys $P f*] {expr {[string is integer [string range $x 1 end]] ? [string range $x 1 end] : [continue]}}]] {set _ f$i}] \
                [lmap i [lsort -integer [lmap x [dict keys $P q*] {string range $x 1 end}]] {set _ q$i}] \
                rin cin vicm rout cside vocm dvoff fhp fhp_fs tfs td_on tau_on vk0 tau0 vk tau_k en_in en_out ion_min ion_max ioff ven_th] {
        lappend kv "$k=[fmt [dict get $P $k]]"
    }
    lappend L $card
    for {set i 0} {$i < [llength $kv]} {incr i 6} { lappend L "+ [join [lrange $kv $i [expr {$i+5}]] { }]" }
    lappend L ".ends vga_core"
    set fh [open $out w]; puts $fh [join $L \n]; close $fh
    puts "va_fit: extracted runs [expr {$t_ext}] s; wrote [file tail $out]"
    puts [join $fitlog \n]

    # ---------------------------------------------------------------- the model on the same benches
    set t1 [clock seconds]
    set M [dict create]
    if {$out ne $vw::model} { set saved $vw::model; set vw::model $out }
    dict set M ac [vw::prepare model views_model ac_vctrl core {} $cs ""]
    dict set M nmax [vw::prepare model views_model noise core {} $cs max]
    dict set M hpf [vw::prepare model views_model ac_hpf core {} $cs ""]
    dict set M op [vw::prepare model views_model op core {} $cs ""]
    dict set M wake [vw::prepare model views_model tran_wake wake $wover $wcs max]
    if {[info exists saved]} { set vw::model $saved }
    set mres [bench::run [dict values $M]]
    set MO [dict create]
    dict for {k d} $M {
        lassign [dict get $mres $d] st o
        if {$st ne "ok"} { env::die "model run $k: $o" }
        dict set MO $k $o
    }
    set mod_ac [vw::ac_rows [dict get $MO ac]]
    set worst 0; set wvc ""; set bwd 0; set bwvc ""
    foreach a $ext_ac b $mod_ac {
        lassign $a vc ge be; lassign $b - gm bm
        if {abs($gm-$ge) > $worst} { set worst [expr {abs($gm-$ge)}]; set wvc $vc }
        if {[env::num $be] && [env::num $bm] && abs($bm/$be-1) > abs($bwd)} { set bwd [expr {$bm/$be-1}]; set bwvc $vc }
    }
    set m_noise [vw::interp_log [env::rows [dict get $MO nmax] ROW] $fmid]
    set m_nmax 0; foreach r [env::rows [dict get $MO nmax] ROW] { lassign $r f e; if {$f >= [spec::cond noise_fmin] && $f <= [spec::cond noise_fmax]} { set m_nmax [expr {max($m_nmax,$e)}] } }
    set m_fhp [dict get [vw::res [dict get $MO hpf]] fhp]
    set m_idd [dict get [vw::res [dict get $MO op]] idd_on_max]
    lassign [measure::wake [file join [dict get $M wake] wake.txt] $ten $fw] m_tg m_to
    set rep {}
    lappend rep "va_fit report: model (views/vga_core_model.spice) vs extraction ([file tail $dut]), typical, 27 C"
    lappend rep [format "  gain, %d VCTRL settings (ac_vctrl): worst |difference| %.3f dB at VCTRL %s V" [llength $ext_ac] $worst $wvc]
    lappend rep [format "  3-dB bandwidth: largest relative difference %+.1f %% at VCTRL %s V" [expr {100*$bwd}] $bwvc]
    lappend rep [format "  input noise at 20 MHz, max gain: model %.3f nV/rtHz, extraction %.3f" [expr {$m_noise*1e9}] [expr {$ext_noise*1e9}]]
    lappend rep [format "  input noise, max over 10 MHz..1 GHz: model %.3f nV/rtHz, extraction %.3f" [expr {$m_nmax*1e9}] [expr {$ext_nmax*1e9}]]
    lappend rep [format "  high-pass corner (ac_hpf): model %.4g Hz, extraction %.4g Hz" $m_fhp $fhm]
    lappend rep [format "  supply current at VCTRL max (op): model %.4g A, extraction %.4g A" $m_idd [dict get $R idd_on_max]]
    lappend rep [format "  wake-up, max gain (tran_wake): t_gain model %.3g s, extraction %s s; t_offset model %.3g s, extraction %s s" \
        $m_tg [fmt [dict get $W ref_tgain]] $m_to [fmt [dict get $W ref_toffset]]]
    lappend rep "  parameters: [join [lmap k {rin cin rout cside fhp fhp_fs tfs td_on tau_on vk0 tau0 vk tau_k en_in en_out} {set _ "$k=[fmt [dict get $P $k]]"}] {, }]"
    lappend rep "  wall time: extracted runs $t_ext s, model runs [expr {[clock seconds]-$t1}] s"
    set fh [open [file join [env::build views] fit_report.txt] w]; puts $fh [join [concat $rep [list "" "knots:"] $fitlog] \n]; close $fh
    puts [join $rep \n]
}
