# views_lib.tcl -- shared by scripts/va_fit.tcl and tests/t_80_views.tcl (namespace vw): the compiled model, the
# model and extraction DUT files for the project's benches, the small-signal algebra of the Verilog-A model
# (views/vga_core.va) and the readers of bench outputs. Needs scripts/lib/{env,spec,bench,measure}.tcl sourced.
namespace eval vw {
    variable root $::env::root
    variable va      [file join $::env::root views vga_core.va]
    variable model   [file join $::env::root views vga_core_model.spice]
    variable rc      [file join $::env::root build layout core vga_core_pex_rc.spice]
    variable nk 13   ;# knots of the model's tables (fixed by the .va)
    variable corner {}   ;# the typical corner: the first of spec/'s CI corners (vw::corner_typ)
}
proc vw::corner_typ {} { variable corner; if {$corner eq ""} { set corner [lindex [spec::corners] 0] }; return $corner }

# The compiled model (build/views/vga_core.osdi), compiled again when missing or older than the source.
proc vw::osdi {} {
    variable va
    set out [file join [env::build views] vga_core.osdi]
    if {![file exists $out] || [file mtime $out] < [file mtime $va]} {
        if {[catch {exec openvaf $va -o $out 2>@1} msg] || ![file exists $out]} {
            env::die "openvaf could not compile $va: [string range $msg 0 300]"
        }
    }
    return $out
}

# A run folder of the model: its .spiceinit (the kit's, copied by bench::prepare) also loads the model.
proc vw::model_init {dir} {
    set fh [open [file join $dir .spiceinit] a]
    puts $fh "osdi '[vw::osdi]'"
    close $fh
}

# The R+C extraction with the input common-mode net P brought out to the wrapper, so that xdut.P (read by the
# wake-up bench tb_wake) exists as in the schematic. pex_wrap.tcl keeps P inside vga_core_rcflat, where
# v(xdut.P) would be an unconnected node at 0 V (inputs pulled to ground). Connectivity is unchanged.
proc vw::rc_with_p {{src ""}} {
    variable rc
    if {$src eq ""} { set src $rc }
    if {![file readable $src]} { env::die "extracted netlist $src not found (run `make pex`)" }
    set out [file join [env::build views] [file rootname [file tail $src]]_p.spice]
    set fh [open $src]; set t [read $fh]; close $fh
    set lines {}; set n 0
    foreach l [split $t \n] {
        if {[regexp -nocase {^\.subckt\s+vga_core_rcflat\s} $l]} {
            # pex_wrap.tcl now keeps P a port of vga_core_rcflat, tied to the wrapper's P: nothing to add
            if {[regexp {\sP(\s|$)} $l]} { return $src }
            append l " P"; incr n
        } elseif {[regexp -nocase {^Xrcflat\s} $l]} {
            set w [split [string trim $l]]
            set l [join [concat [lrange $w 0 end-1] P [lindex $w end]]]; incr n
        }
        lappend lines $l
    }
    if {$n != 2} {
        # a netlist without the rcflat wrapper (C-only, or P already a port): use it unchanged
        return $src
    }
    set fh [open $out w]; puts -nonewline $fh [join $lines \n]; close $fh
    return $out
}

# Fingerprint of an extracted netlist that survives re-extraction: the devices (model and parameters, without
# instance and node names), sorted; md5 of that list. Parasitic R/C and node names are left out (Magic's R+C
# node numbering and the extresist anchors vary from run to run).
proc vw::fingerprint {file} {
    set fh [open $file]; set t [read $fh]; close $fh
    set l {}
    foreach line [split $t \n] {
        if {![regexp -nocase {^X\S+\s} $line]} continue
        set w [regexp -all -inline {\S+} $line]
        set p [lmap x $w {expr {[string first = $x] > 0 ? [string tolower $x] : [continue]}}]
        if {![llength $p]} continue
        set m [lindex [lmap x $w {expr {[string first = $x] > 0 ? [break] : $x}}] end]
        lappend l "[string tolower $m] [lsort $p]"
    }
    set f [file join [env::build views] fingerprint.txt]
    set fh [open $f w]; puts $fh [join [lsort $l] \n]; close $fh
    return "[lindex [exec md5sum $f] 0]/[llength $l]"
}

# Prepare one bench run for a DUT: kind "model" (views/vga_core_model.spice) or a netlist path.
# Returns the run folder (build/bench/<tag>/<bench>/<corner>_<sub>).
proc vw::prepare {kind tag name tb over cs sub {extra ""}} {
    variable model
    set corner [vw::corner_typ]
    set bench::dut [expr {$kind eq "model" ? $model : $kind}]
    set bench::tag $tag
    # the sweep bands the benches need (f_ac_start/f_ac_stop, hpf_fmin, s11 band: spec conditions) beneath the
    # caller's values
    set dir [bench::prepare $name $tb $corner $over [dict merge [measure::sweep_cs] $cs] $sub]
    set bench::dut ""; set bench::tag ""
    if {$kind eq "model"} { vw::model_init $dir }
    if {$extra ne ""} {
        # a fit-only control script of views/ in place of the bench's own, plus extra netlist lines
        set f [file join $dir bench.inc]
        set fh [open $f]; set t [read $fh]; close $fh
        lassign $extra ctl lines
        if {$ctl ne ""} {
            if {![regsub -line {^\.include \S+\.ctl$} $t ".include $ctl" t]} { env::die "bench.inc of $dir: no control include" }
        }
        append t "\n$lines\n"
        set fh [open $f w]; puts -nonewline $fh $t; close $fh
    }
    return $dir
}

# ------------------------------------------------------------------ readers
# ac_vctrl rows: list of {vctrl gain_dB bw_Hz|nan}; the bandwidth of each setting read off its CURVE lines by
# measure::bw3 (first falling crossing of gmid - 3 dB above f_mid), as the spec check reads it
proc vw::ac_rows {out} {
    set r {}
    set cv [measure::curves $out CURVE]
    foreach row [env::rows $out ROW] {
        lassign $row vc g
        if {[env::num $vc] && [env::num $g]} {
            lassign [measure::bw3 [expr {[dict exists $cv $vc] ? [dict get $cv $vc] : {}}] [spec::cond f_mid]] bw
            lappend r [list $vc $g [expr {$bw eq "" ? "nan" : $bw}]]
        }
    }
    return $r
}
# RES name value lines of a bench -> dict; for the ac_hpf bench (its "CURVE hpf" lines) also fhp, the high-pass
# corner read by measure::hpf as the spec check reads it ("nan" when there is none)
proc vw::res {out} {
    set d [dict create]
    foreach line [split $out \n] { if {[regexp {^RES (\S+) (\S+)} $line -> k v]} { dict set d $k $v } }
    set cv [measure::curves $out CURVE]
    if {[dict exists $cv hpf]} {
        lassign [measure::hpf [dict get $cv hpf] [spec::cond f_mid]] fhp
        dict set d fhp [expr {$fhp eq "" ? "nan" : $fhp}]
    }
    return $d
}
# wrdata file of complex vectors: list of {f re1 im1 re2 im2 ...}
proc vw::wrdata {file} {
    set fh [open $file]; set t [read $fh]; close $fh
    set r {}
    foreach l [split $t \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] < 3 || ![env::num [lindex $w 0]]} continue
        set row [list [lindex $w 0]]
        for {set i 0} {$i < [llength $w]} {incr i 3} { lappend row [lindex $w $i+1] [lindex $w $i+2] }
        lappend r $row
    }
    return $r
}
# noise rows {f en} -> en at f (log-linear interpolation)
proc vw::interp_log {rows f} {
    set prev ""
    foreach r $rows {
        lassign $r x y
        if {$x >= $f} {
            if {$prev eq ""} { return $y }
            lassign $prev x0 y0
            return [expr {$y0 + ($y-$y0)*log($f/$x0)/log($x/$x0)}]
        }
        set prev $r
    }
    return [lindex $rows end 1]
}
# node voltages of one block of the op bench (BEGIN_NODES tag ... END_NODES)
proc vw::nodes {out tag} {
    set d [dict create]; set in 0
    foreach line [split $out \n] {
        if {[string match "BEGIN_NODES $tag" [string trim $line]]} { set in 1; continue }
        if {!$in} continue
        if {[string match "END_NODES*" $line]} break
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)} $line -> k v]} { dict set d [string tolower $k] $v }
    }
    return $d
}

# ------------------------------------------------------------------ the model's small-signal response
# Magnitude (linear) of the model's v(outp,outn)/v(inp,inn) shape at f (without the gain): high-pass fhp,
# second-order low-pass f0/q, output pole of rout/2 against cside + cload per side.
proc vw::shape {f fhp f0 q fo} {
    set x [expr {double($f)/$f0}]
    set hp [expr {$f/sqrt($f*$f + double($fhp)*$fhp)}]
    set lp [expr {1.0/sqrt((1.0-$x*$x)**2 + ($x/$q)**2)}]
    set op [expr {1.0/sqrt(1.0 + ($f/$fo)**2)}]
    return [expr {$hp*$lp*$op}]
}
# upper -3 dB point relative to f_mid (last falling crossing), by bisection above the low-pass peak
proc vw::shape_bw {fmid fhp f0 q fo} {
    set ref [expr {[vw::shape $fmid $fhp $f0 $q $fo]/sqrt(2.0)}]
    # peak of the second-order section (or f0 when there is none) as the left bracket
    set lo [expr {$q > 0.7072 ? $f0*sqrt(1.0 - 1.0/(2.0*$q*$q)) : $fmid}]
    set lo [expr {max($lo, $fmid)}]
    if {[vw::shape $lo $fhp $f0 $q $fo] < $ref} { set lo $fmid }
    set hi [expr {$f0*100.0}]
    for {set i 0} {$i < 60} {incr i} {
        set m [expr {sqrt($lo*$hi)}]
        if {[vw::shape $m $fhp $f0 $q $fo] > $ref} { set lo $m } else { set hi $m }
    }
    return [expr {sqrt($lo*$hi)}]
}
# measured upper -3 dB point of a {f dB} list relative to the value at fmid: measure::bw3 (the first falling
# crossing above fmid, as the spec check reads the benches), "nan" when there is none
proc vw::data_bw {rows fmid} {
    lassign [measure::bw3 $rows $fmid] bw
    expr {$bw eq "" ? "nan" : $bw}
}

# ------------------------------------------------------------------ parameter file
# Read the .model card of views/vga_core_model.spice: dict name -> value (lower case)
proc vw::params {{file ""}} {
    variable model
    if {$file eq ""} { set file $model }
    if {![file readable $file]} { env::die "model parameters $file not found (run `make views-fit`)" }
    set fh [open $file]; set t [read $fh]; close $fh
    set card ""; set in 0
    foreach l [split $t \n] {
        if {[regexp -nocase {^\.model\s} $l]} { set in 1; append card " $l"; continue }
        if {$in && [string match "+*" $l]} { append card " [string range $l 1 end]"; continue }
        set in 0
    }
    set d [dict create]
    foreach {- k v} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $card] { dict set d [string tolower $k] $v }
    return $d
}
# the fit's reference figures (comment lines "*! key value ...") of the parameter file
proc vw::fitinfo {{file ""}} {
    variable model
    if {$file eq ""} { set file $model }
    set d [dict create]
    if {![file readable $file]} { return $d }
    set fh [open $file]; set t [read $fh]; close $fh
    foreach l [split $t \n] { if {[regexp {^\*!\s+(\S+)\s+(.*)$} $l -> k v]} { dict set d $k [string trim $v] } }
    return $d
}

# Sine envelope of a wake-up waveform: least-squares sine fit (known f) over one period, every step s.
# Returns list of {t_centre mean amplitude}.
proc vw::envelope {file f {step_frac 0.1}} {
    set fh [open $file]; set t [read $fh]; close $fh
    set ts {}; set vs {}
    foreach l [split $t \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] >= 2 && [env::num [lindex $w 0]] && [env::num [lindex $w 1]]} { lappend ts [lindex $w 0]; lappend vs [lindex $w 1] }
    }
    set n [llength $ts]
    if {$n < 100} { error "waveform $file has $n points" }
    set dt [expr {([lindex $ts end]-[lindex $ts 0])/($n-1)}]
    set np [expr {int(round(1.0/$f/$dt))}]
    set st [expr {max(1, int(round($np*$step_frac)))}]
    set w2 [expr {2.0*acos(-1)*$f}]
    set out {}
    for {set i 0} {$i + $np <= $n} {incr i $st} {
        # regress v = c + a sin + b cos over exactly one period: the basis is orthogonal
        set sc 0.0; set ss 0.0; set sk 0.0
        for {set j $i} {$j < $i+$np} {incr j} {
            set v [lindex $vs $j]; set ph [expr {$w2*[lindex $ts $j]}]
            set sc [expr {$sc + $v}]; set ss [expr {$ss + $v*sin($ph)}]; set sk [expr {$sk + $v*cos($ph)}]
        }
        set c [expr {$sc/$np}]; set a [expr {2.0*$ss/$np}]; set b [expr {2.0*$sk/$np}]
        lappend out [list [expr {[lindex $ts $i] + 0.5*$np*$dt}] $c [expr {sqrt($a*$a+$b*$b)}]]
    }
    return $out
}
