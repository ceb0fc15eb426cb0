# Specification table: every brief row present with the brief's figure; malformed rows rejected by name.

# The brief's item 3 and 4 figures, as the brief states them (shared/brief/vga-brief.md).
set ::brief_rows {
    gain_range {>= 40} lin_err {<= 1} bw_min {>= 1} noise_in {<= 4} s11 {<= -10} vos_out {<= 10}
    f_hpf {<= 1} i_on {<= 8} i_off {<= 1} area {<= 0.05} t_gain {<= 2} t_offset {<= 2} vce_max {< 1.5}
}

test spec_rows_complete {
    spec::load
    set missing {}; set wrong {}
    foreach {name fig} $::brief_rows {
        if {$name ni $::spec::rows} { lappend missing $name; continue }
        lassign $fig op v
        if {[spec::get $name brief_op] ne $op || [spec::get $name brief_value] != $v} { lappend wrong $name }
    }
    set n [llength $::spec::rows]
    list [expr {$missing eq {} && $wrong eq {} && $n >= 13}] \
        "$n rows; missing: [expr {$missing eq {} ? "none" : $missing}]; brief figure differs: [expr {$wrong eq {} ? "none" : $wrong}]"
}

test spec_conditions {
    spec::load
    set need {vdd rsrc cload vctrl_min vctrl_max vctrl_points temp_min temp_max mc_samples_ci}
    set miss [lmap c $need {expr {[info exists ::spec::cond($c)] ? [continue] : $c}}]
    set ok [expr {$miss eq {} && [spec::cond vdd] == 3.3 && [spec::cond rsrc] == 50 && [spec::cond vctrl_points] >= 21
                  && [spec::cond temp_min] == -40 && [spec::cond temp_max] == 125}]
    list $ok "shared test conditions [expr {$miss eq {} ? {present} : "missing: $miss"}]; vdd [spec::cond vdd] V, [spec::cond vctrl_points] VCTRL points"
}

foreach {case expect} {
    missing_column          {row 'i_on'.*columns}
    unknown_unit            {row 'i_off'.*unknown unit 'microamp'}
    nonnumeric_limit        {row 'bw_min'.*not numeric}
    revised_without_reason  {row 'noise_in'.*reason column is empty}
    eased_limit             {row 'gain_range'.*looser than the brief's figure}
    eased_strict            {row 'vce_max'.*looser than the brief's figure}
} {
    test spec_rejects_$case [list apply {{case expect} {
        set f [file join $::root tests cases spec_$case.md]
        set rc [catch {spec::load $f} msg]
        spec::load
        list [expr {$rc == 1 && [regexp -- $expect $msg]}] $msg
    }} $case $expect]
}

test spec_judge {
    spec::load
    # a measured 39.9 dB gain range must fail, 40.1 pass; a 8.1 mA supply current must fail
    lassign [spec::judge gain_range 39.9] a
    lassign [spec::judge gain_range 40.1] b
    lassign [spec::judge i_on 8.1e-3] c
    list [expr {$a eq "FAIL" && $b eq "PASS" && $c eq "FAIL"}] "39.9 dB -> $a, 40.1 dB -> $b, 8.1 mA -> $c"
}
