# Hand analysis: runs from the kit, prints its table, and its predictions meet the limits it confirmed.
test analysis_runs {
    lassign [runscript analysis/hand.tcl] code out
    set ::hand_out $out
    set f [file join $::root build analysis hand.tsv]
    set n 0
    if {[file exists $f]} { set fh [open $f]; foreach l [split [read $fh] \n] { if {[string match {[0-9]*} $l]} { incr n } }; close $fh }
    list [expr {$code == 0 && $n >= 21}] "exit $code; $n gain/bandwidth points in build/analysis/hand.tsv"
}

proc hand_value {re} {
    if {![info exists ::hand_out] || ![regexp -line -- $re $::hand_out -> v]} { error "analysis output lacks /$re/" }
    return $v
}
test analysis_gain_range_predicted {
    spec::load
    set worst 1e9
    foreach t [lmap k {temp_min temp_typ temp_max} { expr {int([spec::cond $k])} }] {
        set r [hand_value "^\\s+$t C: max.*range\\s+(\\S+) dB"]
        set worst [expr {min($worst,$r)}]
    }
    lassign [spec::judge gain_range $worst] v m
    list [expr {$v eq "PASS"}] "lowest predicted range over [join [lmap k {temp_min temp_typ temp_max} {spec::cond $k}] /] C: $worst dB (limit [spec::get gain_range limit])"
}
test analysis_linearity_predicted {
    spec::load
    set worst 0
    foreach t [lmap k {temp_min temp_typ temp_max} { expr {int([spec::cond $k])} }] { set worst [expr {max($worst,[hand_value "^\\s+$t C: linear-in-dB error with a 2.4-sigma.*: (\\S+) dB"])}] }
    lassign [spec::judge lin_err $worst] v
    list [expr {$v eq "PASS"}] "worst predicted error incl. 2.4-sigma HCS residual: $worst dB (limit [spec::get lin_err limit])"
}
test analysis_bandwidth_predicted {
    spec::load
    set bw [hand_value {lowest 3-dB bandwidth over the sweep at 27 C: (\S+) GHz}]
    lassign [spec::judge bw_min [expr {$bw*1e9}]] v
    list [expr {$v eq "PASS"}] "lowest predicted bandwidth $bw GHz"
}
test analysis_noise_predicted {
    spec::load
    set en [hand_value {Input-referred noise at max gain.*: (\S+) nV/rtHz}]
    lassign [spec::judge noise_in [expr {$en*1e-9}]] v
    list [expr {$v eq "PASS"}] "predicted $en nV/rtHz"
}
test analysis_hpf_predicted {
    spec::load
    set f [hand_value {high-pass corner = unity loop gain = (\S+) kHz}]
    lassign [spec::judge f_hpf [expr {$f*1e3}]] v
    list [expr {$v eq "PASS"}] "predicted offset-loop corner $f kHz"
}
test analysis_current_predicted {
    spec::load
    set i [hand_value {Current budget, EN high.*: (\S+) mA}]
    lassign [spec::judge i_on [expr {$i*1e-3}]] v
    list [expr {$v eq "PASS"}] "predicted supply current $i mA"
}
test analysis_vce_predicted {
    spec::load
    set worst 0; set who ""
    set in 0
    foreach line [split $::hand_out \n] {
        if {[string match "Bias stack and HBT voltages*" $line]} { set in 1; continue }
        if {!$in || ![regexp {^  (\S.{25})\s+(.*)$} $line -> nm rest]} continue
        if {[string match "node*" [string trim $nm]]} break
        foreach {vce vbc} $rest { if {[string is double -strict $vce] && $vce > $worst} { set worst $vce; set who [string trim $nm] } }
    }
    lassign [spec::judge vce_max $worst] v
    list [expr {$v eq "PASS" && $worst > 0.3}] "highest predicted VCE $worst V ($who)"
}

test hcs_cell_matches_hand_analysis {
    lassign [runscript scripts/hcs_check.tcl] code out
    regexp -line {worst \|sim - hand\| = (\S+) dB} $out -> w
    list [expr {$code == 0 && [info exists w]}] "exit $code; [lindex [split [string trim $out] \n] end-1]"
}

test schematics_match_generators {
    set tmp [env::build schcheck]
    file delete -force $tmp; file mkdir $tmp
    exec tclsh [file join $::root xschem gen all.tcl] $tmp
    set bad {}
    foreach f [glob -directory $tmp *.sch *.sym] {
        set g [file join $::root [expr {[string match tb_* [file tail $f]] ? "bench" : "xschem"}] [file tail $f]]
        if {![file exists $g]} { lappend bad "[file tail $f] (not committed)"; continue }
        set a [open $f]; set b [open $g]
        if {[read $a] ne [read $b]} { lappend bad [file tail $f] }
        close $a; close $b
    }
    list [expr {$bad eq {}}] [expr {$bad eq {} ? "every schematic and symbol is what its generator writes" : "differ: $bad"}]
}
