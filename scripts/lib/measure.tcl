# measure.tcl -- figures computed from bench output files (shared by the spec check, the CACE post-processing and
# the views' fit): every figure that is read off a waveform or a frequency response is computed here, in one proc,
# so that the spec check, CACE and the views read it the same way (tests/t_15_gates.tcl holds each on synthetic
# curves). Needs scripts/lib/spec.tcl loaded (spec::load) for the conditions.
namespace eval measure {}

# a finite decimal number (rejects nan, inf and text, which Tcl's `string is double` accepts in part)
proc measure::finite {x} {
    if {![regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $x]} { return 0 }
    expr {abs(double($x)) < 1e308}
}

# The sweep bands of the benches, from the spec's test conditions, as csparams for bench::prepare: the AC sweep over
# VCTRL (ac_vctrl, mc) from f_ac_start to f_ac_stop, the high-pass sweep (ac_hpf) from hpf_fmin, the S11 band
# (sparam); f_mid, where a setting's gain is read.
proc measure::sweep_cs {} {
    dict create f_mid [spec::cond f_mid] f_ac_start [spec::cond f_ac_start] f_ac_stop [spec::cond f_ac_stop] \
        hpf_fmin [spec::cond hpf_fmin] s11_fmin [spec::cond s11_fmin] s11_fmax [spec::cond s11_fmax] \
        noise_fmin [spec::cond noise_fmin] noise_fmax [spec::cond noise_fmax]
}

# Curves a control script printed on stdout, one point a line: "TAG key... f g". Returns a dict key -> list of
# {f g} in the order printed (nkey fields form the key, joined by a space).
proc measure::curves {out tag {nkey 1}} {
    set d [dict create]
    foreach line [split $out \n] {
        if {![string match "$tag *" $line]} continue
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w 0] ne $tag || [llength $w] != $nkey + 3} continue
        dict lappend d [join [lrange $w 1 $nkey] " "] [lrange $w end-1 end]
    }
    return $d
}

# A frequency response {{f g_dB} ...} checked and sorted by frequency; "" if it has fewer than 2 points, a point that
# is not a finite number, or a frequency that is not positive (no figure can be read from it).
proc measure::_curve {curve} {
    set c {}
    foreach p $curve {
        lassign $p f g
        if {[llength $p] != 2 || ![measure::finite $f] || ![measure::finite $g] || $f <= 0} { return "" }
        lappend c [list [expr {double($f)}] [expr {double($g)}]]
    }
    if {[llength $c] < 2} { return "" }
    return [lsort -real -index 0 $c]
}
# The gain (dB) at f, linear in log(f) between the curve's points; "" outside the curve.
proc measure::at {curve f} {
    set prev ""
    foreach p $curve {
        lassign $p x y
        if {$x == $f} { return $y }
        if {$x > $f} {
            if {$prev eq ""} { return "" }
            lassign $prev x0 y0
            return [expr {$y0 + ($y - $y0)*log($f/$x0)/log($x/$x0)}]
        }
        set prev $p
    }
    return ""
}
# the frequency where the straight line (in log f) from {f0 g0} to {f1 g1} meets lim
proc measure::_cross {f0 g0 f1 g1 lim} {
    expr {exp(log($f0) + (log($f1) - log($f0))*($g0 - $lim)/($g0 - $g1))}
}

# Upper 3-dB bandwidth of one gain setting, as the buyer reads it: gmid is the gain at f_mid, and the bandwidth is
# the FIRST frequency above f_mid where the gain falls below gmid - 3 dB (log-frequency interpolation between the
# points around it); a later recovery above the line does not move it. Peaking: the most the gain rises above gmid
# anywhere above f_mid (0 when it never does). Returns {bw peaking gmid}; bw is "" when the gain does not fall
# 3 dB below gmid within the curve (the sweep ends at f_ac_stop: no bandwidth, the row fails), all three are ""
# when the curve does not hold f_mid or holds a point that is not a finite number.
proc measure::bw3 {curve fmid} {
    set c [measure::_curve $curve]
    if {$c eq ""} { return {"" "" ""} }
    set gmid [measure::at $c $fmid]
    if {$gmid eq ""} { return {"" "" ""} }
    set lim [expr {$gmid - 3.0}]
    set bw ""; set pk 0.0
    set pf $fmid; set pg $gmid
    foreach p $c {
        lassign $p f g
        if {$f <= $fmid} continue
        set pk [expr {max($pk, $g - $gmid)}]
        if {$bw eq "" && $g < $lim} { set bw [measure::_cross $pf $pg $f $g $lim] }
        set pf $f; set pg $g
    }
    return [list $bw $pk $gmid]
}

# High-pass corner of the offset loop: gmid is the gain at f_mid; scanning DOWN from f_mid, the first frequency
# where the gain is 3 dB below gmid (the highest such crossing below f_mid: for a maximum limit the conservative
# reading, a dip that recovers further down does not hide it). Returns {fhp gmid}; fhp is "" when the gain does not
# fall 3 dB below gmid down to the curve's first frequency (hpf_fmin), both are "" for a curve without f_mid or
# with a point that is not a finite number.
proc measure::hpf {curve fmid} {
    set c [measure::_curve $curve]
    if {$c eq ""} { return {"" ""} }
    set gmid [measure::at $c $fmid]
    if {$gmid eq ""} { return {"" ""} }
    set lim [expr {$gmid - 3.0}]
    set pf $fmid; set pg $gmid
    foreach p [lreverse $c] {
        lassign $p f g
        if {$f >= $fmid} continue
        if {$g < $lim} { return [list [measure::_cross $pf $pg $f $g $lim] $gmid] }
        set pf $f; set pg $g
    }
    return [list "" $gmid]
}

# Output offset over Monte Carlo samples {{seed vos} ...}: the row vos_out is the largest ABSOLUTE offset (a
# negative offset counts by its size). Returns {max|vos| seed mean sigma}; max|vos| is "nan" when a sample's offset
# is not a finite number (the row fails), and "" with no samples.
proc measure::vos {samples} {
    set n [llength $samples]
    if {$n == 0} { return {"" "" "" ""} }
    set sum 0.0; set sq 0.0; set vmax -1.0; set smax ""
    foreach p $samples {
        lassign $p sd v
        if {![measure::finite $v]} { return [list nan $sd "" ""] }
        set sum [expr {$sum + $v}]; set sq [expr {$sq + $v*$v}]
        if {abs($v) > $vmax} { set vmax [expr {abs($v)}]; set smax $sd }
    }
    set mean [expr {$sum/$n}]
    return [list $vmax $smax $mean [expr {sqrt(max(0.0, $sq/$n - $mean*$mean))}]]
}

# Wake-up: wake.txt holds "time vod" rows on a uniform grid. Windows of one period of the input sine, from t_en.
# Returns {t_gain t_offset A_final offset_final}: the times (after t_en) at which the sine amplitude last left
# +-wake_db_tol of its final value and the output offset last exceeded wake_vos_tol (both from the spec's test
# conditions). A figure that never settles within the simulated span (its last window, one of the four that give the
# final value, is still outside the tolerance) is returned as the span itself plus one period (so that it cannot
# pass by accident).
proc measure::wake {file t_en f} {
    set db_tol [spec::cond wake_db_tol]
    set vos_tol [spec::cond wake_vos_tol]
    set fh [open $file]; set rows {}
    foreach line [split [read $fh] \n] {
        if {[llength $line] >= 2 && [env::num [lindex $line 0]] && [env::num [lindex $line 1]]} { lappend rows [lrange $line 0 1] }
    }
    close $fh
    if {[llength $rows] < 100} { error "wake-up waveform $file has [llength $rows] points" }
    set T [expr {1.0/$f}]
    set tend [lindex $rows end 0]
    set win {}
    set cur {}; set k 0
    set t0 $t_en
    foreach r $rows {
        lassign $r t v
        if {$t < $t_en} continue
        if {$t >= $t0 + $T} {
            if {[llength $cur] > 8} { lappend win [list $t0 [measure::win $cur]] }
            set cur {}; set t0 [expr {$t0 + $T}]
        }
        lappend cur $v
    }
    if {[llength $win] < 10} { error "wake-up waveform $file: only [llength $win] windows after EN" }
    # final values: mean over the last 4 windows
    set af 0; set of 0
    foreach w [lrange $win end-3 end] { set af [expr {$af + [lindex $w 1 1]/4.0}]; set of [expr {$of + [lindex $w 1 0]/4.0}] }
    if {$af <= 0} { error "wake-up waveform $file: no sine at the end of the span (final amplitude $af V)" }
    set tg 0; set to 0
    set last [lindex $win end 0]
    set never [expr {$tend - $t_en + $T}]
    foreach w $win {
        lassign $w ts mv
        lassign $mv m a
        if {$a <= 0 || abs(20.0*log10($a/$af)) > $db_tol} { set tg [expr {$ts == $last ? $never : $ts + $T - $t_en}] }
        if {abs($m) > $vos_tol} { set to [expr {$ts == $last ? $never : $ts + $T - $t_en}] }
    }
    return [list $tg $to $af $of]
}
# Mean and sine amplitude of one window of exactly one period of the input sine: least-squares fit of
# a + b*t + c*sin(wt) + d*cos(wt) on the window's uniform samples; amplitude sqrt(c^2 + d^2), mean a + b*t at the
# window's centre. The ramp term keeps a settling offset (which t_offset measures) out of the sine's amplitude:
# at minimum gain the output sine is a few hundred uV, and a drifting offset of a few mV per window would
# otherwise read as gain.
# (Known limit, tests/t_15_gates.tcl gate_wake_settling: while the envelope grows by dA over a window, about dA/7
# of it leaks into the mean, so t_offset can read up to one window early. Envelope-ramp terms t*sin, t*cos remove
# that on smooth curves but read the step of the fast-settle switch's end as amplitude (+1.1 dB at slow-hot, max
# gain: t_gain 0.10 -> 1.25 us on the same waveform); not adopted.)
proc measure::win {v} {
    set n [llength $v]
    set pi 3.14159265358979
    # basis on the window's own time axis: t in [-0.5, 0.5) periods
    set nb 5
    set rows {}
    for {set i 0} {$i < $n} {incr i} {
        set t [expr {($i + 0.5)/double($n) - 0.5}]
        lappend rows [list 1.0 $t [expr {$t*$t - 1.0/12}] [expr {sin(2*$pi*$t)}] [expr {cos(2*$pi*$t)}]]
    }
    # normal equations A x = y
    for {set j 0} {$j < $nb} {incr j} { for {set k 0} {$k <= $nb} {incr k} { set M($j,$k) 0.0 } }
    foreach r $rows x $v {
        for {set j 0} {$j < $nb} {incr j} {
            set rj [lindex $r $j]
            for {set k 0} {$k < $nb} {incr k} { set M($j,$k) [expr {$M($j,$k) + $rj*[lindex $r $k]}] }
            set M($j,$nb) [expr {$M($j,$nb) + $rj*$x}]
        }
    }
    # Gauss-Jordan with partial pivoting
    for {set c 0} {$c < $nb} {incr c} {
        set p $c
        for {set r [expr {$c+1}]} {$r < $nb} {incr r} { if {abs($M($r,$c)) > abs($M($p,$c))} { set p $r } }
        if {$p != $c} { for {set k 0} {$k <= $nb} {incr k} { set tmp $M($c,$k); set M($c,$k) $M($p,$k); set M($p,$k) $tmp } }
        set d $M($c,$c)
        if {abs($d) < 1e-300} { error "measure::win: singular fit ($n samples)" }
        for {set k 0} {$k <= $nb} {incr k} { set M($c,$k) [expr {$M($c,$k)/$d}] }
        for {set r 0} {$r < $nb} {incr r} {
            if {$r == $c} continue
            set f $M($r,$c)
            for {set k 0} {$k <= $nb} {incr k} { set M($r,$k) [expr {$M($r,$k) - $f*$M($c,$k)}] }
        }
    }
    # mean over the window: a (the t and centred t^2 terms average to zero)
    return [list $M(0,$nb) [expr {hypot($M(3,$nb), $M(4,$nb))}]]
}

# Input-referred noise over the noise_in band (spec conditions noise_fmin .. noise_fmax): rows {{f en} ...} as the
# noise bench prints them. Returns {en_max ""} or {"" reason}: the bench's points must cover the whole band (a
# sweep that starts above noise_fmin or ends below noise_fmax gives no figure) and every point must be a number.
proc measure::noise_max {rows} {
    set lo [spec::cond noise_fmin]; set hi [spec::cond noise_fmax]
    set en ""; set fmin ""; set fmax ""
    foreach r $rows {
        lassign $r f e
        if {![measure::finite $f] || ![measure::finite $e]} { return [list "" "bad row '$r'"] }
        if {$fmin eq "" || $f < $fmin} { set fmin $f }
        if {$fmax eq "" || $f > $fmax} { set fmax $f }
        if {$f >= $lo*(1-1e-6) && $f <= $hi*(1+1e-6)} { set en [expr {$en eq "" ? $e : max($en, $e)}] }
    }
    if {$fmin eq ""} { return [list "" "no points"] }
    if {$fmin > $lo*(1+1e-6) || $fmax < $hi*(1-1e-6)} {
        return [list "" [format "the sweep (%g..%g Hz) does not cover the noise_in band %g..%g Hz" $fmin $fmax $lo $hi]]
    }
    return [list $en ""]
}
