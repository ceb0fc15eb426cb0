# char.tcl -- characterise the kit devices that the hand analysis needs, by a small ngspice run.
# Nothing here is typed in from a datasheet: every device parameter comes from the kit's models.
#
#   char::run temps  -> dict: char(role,temp,param)
#
# Roles are HBT units (npn13G2 Nx=1) at the unit current of each place in the core, hv MOS units at their
# currents, an rppd pair (sheet and head resistance) and a cap_cmim plate (density).

namespace eval char {}

# role -> {collector current per unit, intended VCE}
proc char::hbt_roles {} {
    global sz
    set i0 [expr {$sz(i_tas) / 2.0}]
    return [list \
        tas   [expr {$i0 / $sz(n_tas)}]              0.85 \
        q1    [expr {$i0 / $sz(n_q1)}]               1.0  \
        q23   [expr {$i0 / 2.0 / $sz(n_q2)}]         1.0  \
        tis   [expr {$sz(i_tis) / 2.0 / $sz(n_tis)}] 1.2  \
        ef    [expr {$sz(i_ef) / $sz(n_ef)}]         1.0  \
        dio   $sz(i_0r)                               0.85 \
        dps   $sz(i_ps)                               0.85 \
        qx    [expr {$i0 / $sz(n_qx)}]               0.9  \
        qoff  1e-6                                    1.0  ]
}

proc char::deck {temps} {
    global sz
    set d "* thistle-gain: device characterisation for the hand analysis\n"
    # the typical corner's libraries (spec/: the first CI corner); temperatures are set per analysis below
    foreach {lib sec} [concat {*}[lmap l {cornerHBT.lib cornerMOShv.lib cornerRES.lib cornerCAP.lib} s [lrange [lindex [spec::corners] 0] 0 3] {list $l $s}]] {
        append d ".lib $lib $sec\n"
    }
    append d ".option rshunt=1e12\nVneg vneg 0 -3\n"
    set names {}
    foreach {role ic vce} [char::hbt_roles] {
        # common-base bias: base at 0 V, emitter current forced, collector at VCE - 0.85 V
        append d "Ie_$role e_$role vneg dc $ic\n"
        append d "Vc_$role c_$role 0 dc [expr {$vce - 0.85}]\n"
        # AC: base driven by 1 V, emitter held at AC ground -> real(ic) is the external transconductance
        append d "Vb_$role b_$role 0 dc 0 ac 1\nCe_$role e_$role 0 1\n"
        append d "X$role c_$role b_$role e_$role 0 npn13G2 Nx=1\n"
        lappend names $role
    }
    # hv MOS units as diodes at their currents (gate = drain), drain current forced
    foreach {role type w l i} [list mn nmos $sz(mn_w) $sz(mn_l) $sz(i_ref) \
                                     mp pmos $sz(mp_w) $sz(mp_l) $sz(i_ref) \
                                     mpv pmos $sz(mp_w) $sz(mp_l) [expr {$sz(i_tas)/2.0/$sz(mpv_m)}] \
                                     mps pmos $sz(mp_w) $sz(mp_l) 1e-6 \
                                     mpe pmos $sz(mpe_w) $sz(mpe_l) [expr {$sz(i_ea)/2.0}] \
                                     mxh pmos $sz(mpx_w) $sz(mpx_l) $sz(i_0r) \
                                     mxl pmos $sz(mpx_w) $sz(mpx_l) 0.1e-6 \
                                     mea nmos $sz(mea_w) $sz(mea_l) [expr {$sz(i_ea)/2.0}] \
                                     mff nmos $sz(mfa_w) $sz(mfa_l) [expr {$sz(i_f)/2.0}] \
                                     mc  nmos $sz(mc_w)  $sz(mc_l)  [expr {$sz(i_t)/2.0}] \
                                     mni nmos $sz(mni_w) $sz(mni_l) [expr {$sz(i_inj)/2.0}] \
                                     mxd pmos $sz(mxr_w) $sz(mxr_l) [expr {($sz(i_tas)+$sz(i_ref))/$sz(mxd_m)}] \
                                     mxdl pmos $sz(mxr_w) $sz(mxr_l) [expr {$sz(i_ref)/$sz(mxd_m)}] \
                                     mxn nmos $sz(mxn_w) $sz(mxn_l) [expr {$sz(i_ref)/2.0/$sz(mxns_m)}] ] {
        if {$type eq "nmos"} {
            append d "I$role vdd3 g_$role dc $i\nX$role g_$role g_$role 0 0 sg13_hv_nmos w=$w l=$l ng=1 m=1\n"
        } else {
            append d "I$role g_$role 0 dc $i\nX$role g_$role g_$role vdd3 vdd3 sg13_hv_pmos w=$w l=$l ng=1 m=1\n"
        }
    }
    append d "Vdd3 vdd3 0 3.3\n"
    # an enable switch (sws) on at VGS = VDD, 50 mV across it: its on-resistance
    append d "Vsw dsw 0 0.05\nXsw dsw vdd3 0 0 sg13_hv_nmos w=$sz(sws_w) l=$sz(sws_l) ng=1 m=1\n"
    # rppd: two lengths at w = 1 um for sheet and head resistance
    append d "Vr1 r1 0 1\nXr1 r1 0 0 rppd w=1e-6 l=10e-6 m=1 b=0\n"
    append d "Vr2 r2 0 1\nXr2 r2 0 0 rppd w=1e-6 l=20e-6 m=1 b=0\n"
    append d "Vr3 r3 0 1\nXr3 r3 0 0 rhigh w=1e-6 l=10e-6 m=1 b=0\n"
    # cap_cmim 10 um x 10 um
    append d "Vcm cm 0 dc 0 ac 1\nXcm cm 0 cap_cmim w=10e-6 l=10e-6 m=1\n"
    append d ".control\nset noaskquit\nset num_threads=1\n"
    foreach t $temps {
        append d "option temp=$t\nop\n"
        foreach role $names {
            set q "@q.x$role.qnpn13g2"
            append d "let vbe = -v(e_$role)\necho \"CHAR $role $t vbe \$&vbe\"\n"
            append d "let vce = v(c_$role)-v(e_$role)\necho \"CHAR $role $t vce \$&vce\"\n"
            foreach p {ic gm gpi gx cbe cbc cbep cbcp beta} {
                append d "let x = $q\[$p\]\necho \"CHAR $role $t $p \$&x\"\n"
            }
        }
        foreach {role type} {mn nmos mp pmos mpv pmos mps pmos mpe pmos mxh pmos mxl pmos mea nmos mff nmos mc nmos mni nmos mxd pmos mxdl pmos mxn nmos} {
            set n "@n.x$role.nsg13_hv_$type"
            append d "let x = abs(v(g_$role) - [expr {$type eq "nmos" ? 0 : "v(vdd3)"}])\necho \"CHAR $role $t vgs \$&x\"\n"
            foreach p {gm gmb gds cgg cdd} {
                append d "let x = abs($n\[$p\])\necho \"CHAR $role $t $p \$&x\"\n"
            }
        }
        append d "ac lin 1 100e6 100e6\n"
        foreach role $names {
            append d "let x = abs(real(i(vc_$role)))\necho \"CHAR $role $t gmx \$&x\"\n"
        }
        append d "op\n"
        append d "let x = 1/abs(i(vr1))\necho \"CHAR rppd $t r10 \$&x\"\n"
        append d "let x = 1/abs(i(vr2))\necho \"CHAR rppd $t r20 \$&x\"\n"
        append d "let x = 1/abs(i(vr3))\necho \"CHAR rhigh $t r10 \$&x\"\n"
        append d "let x = 0.05/abs(i(vsw))\necho \"CHAR sws $t ron \$&x\"\n"
    }
    append d "option temp=27\nac lin 1 1e6 1e6\nlet x = abs(imag(i(vcm)))/(2*3.14159265*1e6)\necho \"CHAR cmim 27 c100 \$&x\"\n"
    append d ".endc\n.end\n"
    return $d
}

# One folder per caller, build/char/<tag> (default p<pid>): the hand analysis, the HCS cell check and the spec
# check each characterise, and two of them at once must not write one deck or log. The folder is emptied first
# and removed after a run that gave every figure (kept, with its log, when the run fails).
proc char::run {temps {tag ""}} {
    if {$tag eq ""} { set tag p[pid] }
    if {![regexp {^[A-Za-z0-9_.-]+$} $tag]} { env::die "char::run: bad folder tag '$tag'" }
    set dir [file join [env::build char] $tag]
    file delete -force $dir
    file mkdir $dir
    set f [file join $dir char.spice]
    set fh [open $f w]; puts -nonewline $fh [char::deck $temps]; close $fh
    set out [env::ngspice $dir char.spice char]
    set c [dict create]
    foreach line [split $out \n] {
        if {[regexp {^CHAR (\S+) (\S+) (\S+) (\S+)} $line -> role t p v]} {
            if {![string is double -strict $v]} { env::die "bench char: $role $p at $t C is '$v'" }
            dict set c $role,$t,$p $v
        }
    }
    foreach {role ic vce} [char::hbt_roles] {
        foreach t $temps {
            if {![dict exists $c $role,$t,gm]} { env::die "bench char produced no gm for $role at $t C (see $dir)" }
        }
    }
    file delete -force $dir
    return $c
}
