# Gates that can fail (issue 12): a case just past every gate, on synthetic figures and curves (no simulation).
# spec::judge against every row of the spec table; the reduction of the Monte Carlo offsets; and every proc that
# turns a bench's waveform or response into a figure (scripts/lib/measure.tcl: 3-dB bandwidth, high-pass corner,
# noise band, wake-up; analysis/model.tcl: the linear-in-dB window), each on a curve whose answer is known.
source [file join $::root scripts lib measure.tcl]
source [file join $::root analysis model.tcl]

namespace eval gate {}
# a row's limit in SI and a step of 1 % of it (an absolute step of 1e-3 row units for a limit of 0)
proc gate::step {row} {
    set lim [spec::get $row value]
    return [expr {$lim == 0 ? 1e-3 : 0.01*abs($lim)}]
}
# {f g} points, `perdec` per decade from f0 to f1 (as ngspice's `dec` sweep), g from the one-argument lambda
proc gate::sweep {f0 f1 perdec fn} {
    set n [expr {int(floor($perdec*log10($f1/$f0) + 0.5))}]
    set c {}
    for {set i 0} {$i <= $n} {incr i} {
        set f [expr {$f0*10.0**(double($i)/$perdec)}]
        lappend c [list $f [apply $fn $f]]
    }
    return $c
}
# root of fn(f) = 0 between lo and hi by bisection in log f (fn changes sign)
proc gate::root {fn lo hi} {
    set slo [expr {[apply $fn $lo] > 0}]
    for {set i 0} {$i < 200} {incr i} {
        set m [expr {sqrt($lo*$hi)}]
        if {([apply $fn $m] > 0) == $slo} { set lo $m } else { set hi $m }
    }
    return [expr {sqrt($lo*$hi)}]
}
proc gate::rel {a b} { expr {abs($a/$b - 1.0)} }

# ---------------------------------------------------------------- spec::judge, every row
test gate_judge_every_row {
    spec::load
    set bad {}; set n 0
    foreach row $::spec::rows {
        set op [spec::get $row op]; set lim [spec::get $row value]
        set f $::spec::units([spec::get $row unit])
        set d [gate::step $row]
        # the failing side: below a minimum limit, above a maximum limit
        if {$op in {>= >}} { set past [expr {$lim - $d}]; set in [expr {$lim + $d}] } else { set past [expr {$lim + $d}]; set in [expr {$lim - $d}] }
        lassign [spec::judge $row [expr {$past*$f}]] a ma
        lassign [spec::judge $row [expr {$in*$f}]] b mb
        # exactly at the limit: passes a <= or >= row, fails a strict one
        lassign [spec::judge $row [expr {$lim*$f}]] c
        set want_c [expr {$op in {< >} ? "FAIL" : "PASS"}]
        if {$a ne "FAIL" || !($ma < 0)} { lappend bad "$row: [format %g $past] -> $a (margin $ma)" }
        if {$b ne "PASS" || !($mb > 0)} { lappend bad "$row: [format %g $in] -> $b (margin $mb)" }
        if {$c ne $want_c} { lappend bad "$row: at the limit [format %g $lim] -> $c" }
        incr n
    }
    list [expr {$bad eq {} && $n == [llength $::spec::rows] && $n >= 13}] \
        "$n rows: 1 % past the limit FAIL, 1 % inside PASS, at the limit PASS (strict rows FAIL)[expr {$bad eq {} ? {} : "; wrong: [join $bad {; }]"}]"
}

test gate_judge_strict_vce {
    spec::load
    lassign [spec::judge vce_max 1.5] a
    lassign [spec::judge vce_max 1.4999] b
    list [expr {[spec::get vce_max op] eq "<" && $a eq "FAIL" && $b eq "PASS"}] "vce_max [spec::get vce_max op] [spec::get vce_max value] V: 1.5 V -> $a, 1.4999 V -> $b"
}

test gate_judge_negative_limit {
    spec::load
    lassign [spec::judge s11 -9.9] a ma
    lassign [spec::judge s11 -10.1] b mb
    list [expr {[spec::get s11 value] == -10 && $a eq "FAIL" && $ma < 0 && $b eq "PASS" && $mb > 0}] \
        "s11 [spec::get s11 op] [spec::get s11 value] dB: -9.9 dB -> $a ([format %+.2f $ma]), -10.1 dB -> $b ([format %+.2f $mb])"
}

test gate_judge_not_a_number {
    spec::load
    set bad {}
    foreach row $::spec::rows {
        foreach v {"" nan NaN -nan inf Inf -inf 1e999 text {3 mA} 0x10} {
            lassign [spec::judge $row $v] st m
            if {$st ne "FAIL" || $m ne "-Inf"} { lappend bad "$row '$v' -> $st $m" }
        }
        lassign [spec::judge $row] st m
        if {$st ne "FAIL"} { lappend bad "$row (no figure) -> $st" }
    }
    list [expr {$bad eq {}}] "missing, empty, nan, -nan, inf, 1e999 and text FAIL with margin -Inf on all [llength $::spec::rows] rows[expr {$bad eq {} ? {} : ": [join [lrange $bad 0 4] {; }]"}]"
}

# the spec check's own chk::add / worst / report (scripts/spec_check.tcl, read out of the file: the script runs its
# benches when sourced) with a non-numeric figure among numeric ones
test gate_report_not_a_number {
    spec::load
    set fh [open [file join $::root scripts spec_check.tcl]]; set t [read $fh]; close $fh
    set i [interp create]
    foreach f {env spec measure} { $i eval [list source [file join $::root scripts lib $f.tcl]] }
    $i eval spec::load
    $i eval {namespace eval chk { variable meas; variable errors {} }; proc chk::err {row msg} { variable errors; lappend errors [list $row $msg] }}
    foreach p {chk::add worst report} {
        set a [string first "proc $p " $t]
        if {$a < 0} { error "proc $p not found in scripts/spec_check.tcl" }
        set e [expr {$a + [string length "proc $p "]}]
        while {[string index $t $e] ne "\}" || ![info complete [string range $t $a $e]]
               || [catch {llength [string range $t $a $e]} nw] || $nw != 4} { incr e }
        $i eval [string range $t $a $e]
    }
    $i eval {proc env::corner_name {c} { return $c }}
    $i eval {chk::add gain_range 45 typ; chk::add gain_range nan slowhot; chk::add g_max 30 typ; chk::add g_max 24.9 fastcold}
    lassign [$i eval {report {} ""}] txt nfail
    interp delete $i
    set gr [lsearch -inline [split $txt \n] {gain_range *}]
    set gm [lsearch -inline [split $txt \n] {g_max *}]
    list [expr {$nfail == 2 && [string match "*FAIL*no number ('nan')*slowhot*" $gr] && [string match "*24.9 dB*FAIL*fastcold*" $gm]}] \
        "nan beside 45 dB: '[string trim [regsub -all {\s+} $gr { }]]'; g_max 24.9 beside 30: FAIL ($nfail rows fail)"
}

# ---------------------------------------------------------------- vos_out: largest absolute offset over samples
test gate_vos_abs {
    spec::load
    lassign [measure::vos {{1 -10.1e-3} {2 5e-3}}] v1 s1
    lassign [measure::vos {{1 -9.9e-3} {2 9.9e-3}}] v2
    lassign [measure::vos {{1 1e-3} {2 nan}}] v3
    lassign [spec::judge vos_out $v1] a
    lassign [spec::judge vos_out $v2] b
    lassign [spec::judge vos_out $v3] c
    list [expr {$a eq "FAIL" && $s1 == 1 && $b eq "PASS" && $c eq "FAIL"}] \
        "{-10.1, 5} mV -> [format %.1f [expr {$v1*1e3}]] mV (seed $s1) $a; {-9.9, 9.9} mV -> $b; a nan sample -> $c"
}

# ---------------------------------------------------------------- 3-dB bandwidth (measure::bw3)
test gate_bw3_one_pole {
    spec::load
    set fm [spec::cond f_mid]; set fp 1.3e9
    set c [gate::sweep [spec::cond f_ac_start] [spec::cond f_ac_stop] 20 [list f "expr {25.0 - 10*log10(1 + (\$f/$fp)**2)}"]]
    lassign [measure::bw3 $c $fm] bw pk gm
    # exact: 3 dB below the gain at f_mid
    set want [expr {$fp*sqrt(10**0.3*(1 + ($fm/$fp)**2) - 1)}]
    list [expr {$bw ne "" && [gate::rel $bw $want] < 0.01 && abs($pk) < 1e-9}] \
        [format "one pole at %.3g Hz: bandwidth %.4g Hz, exact %.4g Hz (%.2f %%), peaking %.2g dB" $fp $bw $want [expr {100*[gate::rel $bw $want]}] $pk]
}

test gate_bw3_first_crossing {
    spec::load
    set fm [spec::cond f_mid]
    # one pole at 4 GHz and a 6 dB notch at 1.2 GHz (0.15 decade wide) that recovers: the gain falls 3 dB below
    # gmid on the notch's lower flank, comes back above, and falls for good near 4 GHz
    set fn {f {expr {25.0 - 10*log10(1 + ($f/4e9)**2) - 6.0*exp(-((log10($f/1.2e9)/0.15)**2))}}}
    set c [gate::sweep [spec::cond f_ac_start] [spec::cond f_ac_stop] 20 $fn]
    lassign [measure::bw3 $c $fm] bw pk gm
    set g0 [apply $fn $fm]
    set d [list f "expr {\[apply [list $fn] \$f\] - ($g0 - 3.0)}"]
    set first [gate::root $d 3e8 1.2e9]
    set last [gate::root $d 2e9 9e9]
    list [expr {$bw ne "" && [gate::rel $bw $first] < 0.01 && $bw < 0.5*$last}] \
        [format "notch then recovery: bandwidth %.4g Hz; first crossing %.4g Hz (%.2f %%), last %.4g Hz (the old fall=last reading)" $bw $first [expr {100*[gate::rel $bw $first]}] $last]
}

test gate_bw3_no_crossing {
    spec::load
    set c [gate::sweep [spec::cond f_ac_start] [spec::cond f_ac_stop] 20 {f {expr {20.0 - 10*log10(1 + ($f/50e9)**2)}}}]
    lassign [measure::bw3 $c [spec::cond f_mid]] bw pk gm
    lassign [spec::judge bw_min $bw] st
    # a point that is not a number gives no figure either
    set c2 [lreplace $c 40 40 [list [lindex $c 40 0] nan]]
    lassign [measure::bw3 $c2 [spec::cond f_mid]] bw2
    list [expr {$bw eq "" && $st eq "FAIL" && $bw2 eq ""}] "flat to f_ac_stop ([format %g [spec::cond f_ac_stop]] Hz, the gain there [format %.2f [lindex $c end 1]] dB): no bandwidth, bw_min $st; a nan point: no bandwidth"
}

test gate_bw3_peaking {
    spec::load
    set fm [spec::cond f_mid]
    # second-order low-pass, Q = 1.5: peaking 20 log10(Q / sqrt(1 - 1/(4 Q^2))) above the low-frequency gain
    set q 1.5; set f0 2e9
    set fn [list f "expr {10.0 - 10*log10((1 - (\$f/$f0)**2)**2 + (\$f/$f0/$q)**2)}"]
    set c [gate::sweep [spec::cond f_ac_start] [spec::cond f_ac_stop] 200 $fn]
    lassign [measure::bw3 $c $fm] bw pk gm
    set want [expr {20*log10($q/sqrt(1 - 1/(4.0*$q*$q))) - ([apply $fn $fm] - 10.0)}]
    list [expr {abs($pk - $want) < 0.02}] [format "second-order low-pass, Q %.1f: peaking %.3f dB, exact %.3f dB; bandwidth %.4g Hz" $q $pk $want $bw]
}

# ---------------------------------------------------------------- high-pass corner (measure::hpf)
test gate_hpf_one_pole {
    spec::load
    set fm [spec::cond f_mid]; set fc 0.6e6
    set c [gate::sweep [spec::cond hpf_fmin] [spec::cond f_ac_stop] 40 [list f "expr {30.0 - 10*log10(1 + ($fc/\$f)**2)}"]]
    lassign [measure::hpf $c $fm] fhp gm
    set want [expr {$fc/sqrt(10**0.3*(1 + ($fc/$fm)**2) - 1)}]
    list [expr {$fhp ne "" && [gate::rel $fhp $want] < 0.01}] \
        [format "one-pole high-pass at %.3g Hz: corner %.4g Hz, exact %.4g Hz (%.2f %%)" $fc $fhp $want [expr {100*[gate::rel $fhp $want]}]]
}

test gate_hpf_nearest_crossing {
    spec::load
    set fm [spec::cond f_mid]
    # a high-pass at 0.3 MHz and a 5 dB dip at 2 MHz (0.1 decade wide) that recovers below f_mid: scanning down
    # from f_mid the dip's upper flank is the first point 3 dB down (the old rise=1 reading took the 0.3 MHz pole)
    set fn {f {expr {30.0 - 10*log10(1 + (0.3e6/$f)**2) - 5.0*exp(-((log10($f/2e6)/0.1)**2))}}}
    set c [gate::sweep [spec::cond hpf_fmin] [spec::cond f_ac_stop] 40 $fn]
    lassign [measure::hpf $c $fm] fhp gm
    set g0 [apply $fn $fm]
    set d [list f "expr {\[apply [list $fn] \$f\] - ($g0 - 3.0)}"]
    set upper [gate::root $d 2e6 10e6]
    set pole [gate::root $d 1e4 1e6]
    lassign [spec::judge f_hpf $fhp] st
    list [expr {$fhp ne "" && [gate::rel $fhp $upper] < 0.01 && $st eq "FAIL"}] \
        [format "dip then recovery: corner %.4g Hz, the crossing nearest f_mid %.4g Hz (%.2f %%); the lowest crossing %.4g Hz; f_hpf %s" $fhp $upper [expr {100*[gate::rel $fhp $upper]}] $pole $st]
}

test gate_hpf_no_corner {
    spec::load
    set c [gate::sweep [spec::cond hpf_fmin] [spec::cond f_ac_stop] 40 {f {expr {30.0 - 10*log10(1 + (10.0/$f)**2)}}}]
    lassign [measure::hpf $c [spec::cond f_mid]] fhp
    lassign [spec::judge f_hpf $fhp] st
    list [expr {$fhp eq "" && $st eq "FAIL"}] "gain within 3 dB of f_mid's down to hpf_fmin: no corner, f_hpf $st"
}

# ---------------------------------------------------------------- noise band (measure::noise_max)
test gate_noise_band {
    spec::load
    set lo [spec::cond noise_fmin]; set hi [spec::cond noise_fmax]
    # 3 nV/rtHz in the band, 9 nV/rtHz just outside it on both sides, 3.9 at the band's top
    set rows {}
    foreach f [list [expr {$lo/2}] $lo [expr {sqrt($lo*$hi)}] $hi [expr {$hi*2}]] e {9e-9 3e-9 3e-9 3.9e-9 9e-9} { lappend rows [list $f $e] }
    lassign [measure::noise_max $rows] en
    lassign [measure::noise_max [lrange $rows 0 2]] en2 why
    list [expr {$en == 3.9e-9 && $en2 eq ""}] "band [format %g $lo]..[format %g $hi] Hz: max [expr {$en*1e9}] nV/rtHz (9 outside ignored); a sweep ending below noise_fmax: $why"
}

# ---------------------------------------------------------------- linear-in-dB window (model::linwin)
# 25 settings of VCTRL 1.2..2.4 V; gain a*k + bump_k, k = 0..24. The bump B*((k-12)^2 - 52) is orthogonal to 1 and k
# over the 25 settings, so the least-squares line is the slope alone and the largest deviation is the bump's, 92 B,
# at both ends. a = lin_span/23.5: only the whole sweep spans lin_span (24 a >= lin_span > 23 a + bump).
proc gate::lincurve {a B} {
    set g {}
    for {set k 0} {$k < 25} {incr k} { lappend g [list [expr {1.2 + 0.05*$k}] [expr {$a*$k + $B*(($k-12)**2 - 52)}]] }
    return $g
}
test gate_linwin_bump {
    spec::load
    set span [spec::cond lin_span]
    set bump 0.6
    lassign [model::linwin [gate::lincurve [expr {$span/23.5}] [expr {$bump/92.0}]] $span] e lo hi
    lassign [spec::judge lin_err $e] st
    list [expr {abs($e/$bump - 1) < 0.01 && $lo == 1.2 && abs($hi - 2.4) < 1e-9 && $st eq "PASS"}] \
        [format "slope + 0.6 dB bump orthogonal to the line, %g dB window: error %.4f dB (VCTRL %s..%s), lin_err %s" $span $e $lo $hi $st]
}
test gate_linwin_bump_fails {
    spec::load
    set span [spec::cond lin_span]
    set bump [expr {1.01*[spec::get lin_err value]}]
    lassign [model::linwin [gate::lincurve [expr {$span/23.5}] [expr {$bump/92.0}]] $span] e
    lassign [spec::judge lin_err $e] st
    list [expr {abs($e/$bump - 1) < 0.01 && $st eq "FAIL"}] [format "a bump 1 %% past the limit: error %.4f dB, lin_err %s" $e $st]
}
test gate_linwin_line {
    spec::load
    set span [spec::cond lin_span]
    lassign [model::linwin [gate::lincurve [expr {$span/20.0}] 0] $span] e lo hi
    list [expr {$e < 1e-9}] [format "a pure line: error %.2g dB" $e]
}
test gate_linwin_short {
    spec::load
    set span [spec::cond lin_span]
    # the whole sweep spans 0.5 dB less than lin_span
    lassign [model::linwin [gate::lincurve [expr {($span - 0.5)/24.0}] 0] $span] e lo hi
    lassign [spec::judge lin_err $e] st
    list [expr {$e > 1e8 && $lo eq "" && $st eq "FAIL"}] "a sweep spanning [format %g [expr {$span - 0.5}]] dB < lin_span [format %g $span] dB: no window, lin_err $st"
}

# ---------------------------------------------------------------- wake-up (measure::wake)
# A waveform file (time vod) from t = 0 to t_en + wake_span: before t_en nothing; after it a sine at f_wake whose
# envelope is A(t) and an offset V(t), 64 samples a period.
proc gate::wakefile {name env off} {
    set ten [spec::cond t_en]; set fw [spec::cond f_wake]
    set tend [expr {$ten + [spec::cond wake_span]}]
    set dt [expr {1.0/$fw/64}]
    set f [file join [env::build tmp] gate_$name.[pid].txt]
    set fh [open $f w]
    set n [expr {int($tend/$dt)}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i*$dt}]
        if {$t < $ten} { puts $fh "$t 0.0"; continue }
        set x [expr {$t - $ten}]
        puts $fh "$t [expr {[apply $off $x] + [apply $env $x]*sin(2*acos(-1)*$fw*$t)}]"
    }
    close $fh
    return $f
}
test gate_wake_settling {
    spec::load
    set T [expr {1.0/[spec::cond f_wake]}]
    set dbt [spec::cond wake_db_tol]; set vt [spec::cond wake_vos_tol]
    # envelope 0.2 V (1 - exp(-x/0.3 us)): within dbt of its final value from x = -tau ln(1 - 10^(-dbt/20))
    # offset 60 mV exp(-x/0.25 us): below vt from x = tau ln(60 mV / vt)
    set f [gate::wakefile settle {x {expr {0.2*(1 - exp(-$x/0.3e-6))}}} {x {expr {0.06*exp(-$x/0.25e-6)}}}]
    lassign [measure::wake $f [spec::cond t_en] [spec::cond f_wake]] tg to af of
    file delete $f
    set tg0 [expr {-0.3e-6*log(1 - 10**(-$dbt/20.0))}]
    set to0 [expr {0.25e-6*log(0.06/$vt)}]
    # a reading of one-period windows (the end of the last window outside the tolerance) lies within one period of
    # the exact time
    set ok [expr {abs($tg - $tg0) <= $T && abs($to - $to0) <= $T}]
    list [expr {$ok && abs($af/0.2 - 1) < 1e-3}] \
        [format "t_gain %.3f us (exact %.3f), t_offset %.3f us (exact %.3f), one period %.3f us; final amplitude %.4f V" \
            [expr {$tg*1e6}] [expr {$tg0*1e6}] [expr {$to*1e6}] [expr {$to0*1e6}] [expr {$T*1e6}] $af]
}
test gate_wake_never_settles {
    spec::load
    set T [expr {1.0/[spec::cond f_wake]}]; set span [spec::cond wake_span]
    # envelope that swings +-1.5 dB with a 0.4 us period to the end of the span; offset 20 mV that never decays
    set f [gate::wakefile never {x {expr {0.2*10**(1.5*sin(2*acos(-1)*$x/0.4e-6)/20.0)}}} {x {expr {0.02}}}]
    lassign [measure::wake $f [spec::cond t_en] [spec::cond f_wake]] tg to
    file delete $f
    lassign [spec::judge t_gain $tg] a
    lassign [spec::judge t_offset $to] b
    list [expr {$a eq "FAIL" && $b eq "FAIL" && $to > $span && $tg > [spec::get t_gain value]*1e-6}] \
        [format "never settles: t_gain %.3f us %s, t_offset %.3f us %s (span %.2f us + one period)" [expr {$tg*1e6}] $a [expr {$to*1e6}] $b [expr {$span*1e6}]]
}

# ---------------------------------------------------------------- the benches' sweep bands are the spec's
test gate_bench_bands {
    spec::load
    set want {ac_vctrl {ac dec 20 $&f_ac_start $&f_ac_stop} mc {ac dec 10 $&f_ac_start $&f_ac_stop}
              ac_hpf {ac dec 40 $&hpf_fmin $&f_ac_stop} sparam {sp dec 10 $&s11_fmin $&s11_fmax}}
    set bad {}
    dict for {b line} $want {
        set fh [open [file join $::root bench $b.ctl]]; set t [read $fh]; close $fh
        # every sweep of the bench is the spec's band: no literal frequency left
        set sw [regexp -all -inline -line {^\s*(?:ac|sp) dec .*$} $t]
        if {![llength $sw]} { lappend bad "$b: no sweep" }
        foreach s $sw { if {[string trim $s] ne $line} { lappend bad "$b: '[string trim $s]'" } }
    }
    set cs [measure::sweep_cs]
    foreach k {f_mid f_ac_start f_ac_stop hpf_fmin s11_fmin s11_fmax} { if {[dict get $cs $k] != [spec::cond $k]} { lappend bad "csparam $k" } }
    list [expr {$bad eq {}}] "ac_vctrl, mc, ac_hpf and sparam sweep the spec's bands (csparams from measure::sweep_cs)[expr {$bad eq {} ? {} : ": [join $bad {; }]"}]"
}
