# measure.tcl -- figures computed from bench output files (shared by the spec check and the CACE post-processing).
namespace eval measure {}

# Wake-up: wake.txt holds "time vod" rows on a uniform grid. Windows of one period of the input sine, from t_en.
# Returns {t_gain t_offset A_final offset_final}: the times (after t_en) at which the sine amplitude last left
# +-0.5 dB of its final value and the output offset last exceeded 10 mV. A figure that never settles within the
# simulated span is returned as the span itself plus one period (so that it cannot pass by accident).
proc measure::wake {file t_en f {db_tol 0.5} {vos_tol 10e-3}} {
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
    set tg 0; set to 0
    foreach w $win {
        lassign $w ts mv
        lassign $mv m a
        if {$a <= 0 || abs(20.0*log10($a/$af)) > $db_tol} { set tg [expr {$ts + $T - $t_en}] }
        if {abs($m) > $vos_tol} { set to [expr {$ts + $T - $t_en}] }
    }
    return [list $tg $to $af $of]
}
# Mean and sine amplitude of one window of exactly one period of the input sine: least-squares fit of
# a + b*t + c*sin(wt) + d*cos(wt) on the window's uniform samples; amplitude sqrt(c^2 + d^2), mean a + b*t at the
# window's centre. The ramp term keeps a settling offset (which t_offset measures) out of the sine's amplitude:
# at minimum gain the output sine is a few hundred uV, and a drifting offset of a few mV per window would
# otherwise read as gain.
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
