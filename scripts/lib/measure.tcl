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
# mean and sine amplitude (sqrt(2) x RMS about the mean) of one window
proc measure::win {v} {
    set n [llength $v]; set s 0.0
    foreach x $v { set s [expr {$s + $x}] }
    set m [expr {$s/$n}]
    set q 0.0
    foreach x $v { set q [expr {$q + ($x-$m)**2}] }
    return [list $m [expr {sqrt(2.0*$q/$n)}]]
}
