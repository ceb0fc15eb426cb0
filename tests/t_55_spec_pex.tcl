# Post-layout specification check: the same benches, corners and Monte Carlo as t_50, on the Magic R+C extraction
# of the core (build/layout/core/vga_core_pex_rc.spice, made by t_40's `make pex`) in place of the schematic.
# The extracted Monte Carlo holds the offset (operating point per sample) and the wake-up of two samples; the
# per-sample gain curves are held on the schematic (t_50).
# Schematic and extracted figures are printed side by side.

test spec_pex_rc_run {
    set code [spec_run pex_rc {*}$::spec_args(pex_rc) --area [file join $::root build layout core magic.log]]
    set wall [lindex [regexp -line -inline {^wall time.*$} $::spec_out(pex_rc)] 0]
    set mc [lindex [regexp -line -inline {^Monte Carlo: \d+ samples.*$} $::spec_out(pex_rc)] 0]
    puts $::spec_out(pex_rc)
    # side by side: row, limit, schematic worst, extracted worst
    spec::load
    puts [format "%-10s %-9s %-16s %-16s" row limit schematic "R+C extracted"]
    foreach row $::spec::rows {
        set u [spec::get $row unit]
        set cols {}
        foreach tag {sch pex_rc} {
            set v "-"
            if {[info exists ::spec_rows($tag)] && [dict exists $::spec_rows($tag) $row]} {
                lassign [dict get $::spec_rows($tag) $row] st x
                set v [expr {[string is double -strict $x] ? "[format %.4g [expr {$x/$::spec::units($u)}]] $st" : $st}]
            }
            lappend cols $v
        }
        puts [format "%-10s %-9s %-16s %-16s" $row "[spec::get $row op][spec::get $row value] $u" {*}$cols]
    }
    list [expr {$code == 0 && [dict size $::spec_rows(pex_rc)] > 0}] "exit $code; $wall; $mc"
}
spec_row_tests pex_rc spec_pex_rc
