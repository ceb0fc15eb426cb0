# sizes.tcl -- the one source of truth for the vga_core circuit values.
#
# Read by: the hand analysis (analysis/hand.tcl), the xschem schematics (through `tcleval($::sz(NAME))`
# in instance attributes; xschem/xschemrc sources this file), the benches and the layout scripts.
# Units are SI. Resistors are given as target values and widths; their rppd lengths are computed here
# with the kit's own rppd formula (the one in the xschem rppd symbol) and rounded to the 5 nm grid,
# and the analysis uses the value of the rounded geometry.
namespace eval ::sz {}
array unset ::sz
array set ::sz {}

proc ::sz::set_ {args} { foreach {k v} $args { set ::sz($k) $v } }

# ---------------------------------------------------------------- supply and bias currents
::sz::set_ \
    vdd        3.3      \
    i_ref      50e-6    \
    i_tas      1.0e-3   \
    i_tis      1.0e-3   \
    i_ef       0.2e-3   \
    i_inj      0.4e-3   \
    i_ea       1e-6     \
    i_0r       50e-6    \
    i_t        50e-6    \
    i_ps       50e-6

# ---------------------------------------------------------------- HBT unit counts (npn13G2, Nx=1 units)
# Separate unit instances average the kit's per-instance area mismatch (10 % sigma): see docs/milestone-1.md.
# HCS (2:1:1 per side): Q1 n_q1 units to the same-side output; Q2 and Q3 n_q2 = n_q3 units whose collectors meet
# at the common-mode node x of both sides, returned to the two outputs in equal halves by the return mirror in the
# bias block (PMOS diode MXD at x, MXO into the NMOS diode MXND, NMOS sinks MXNP/MXNN under the NPN cascodes
# QXP/QXN of n_qx units whose collectors are the TIS inputs).
::sz::set_ \
    n_tas  2  \
    n_q1   2  \
    n_q2   1  \
    n_q3   1  \
    n_qx   2  \
    n_tis  2  \
    n_ef   1  \
    hbt_le 0.9e-6 \
    hbt_we 0.07e-6

# ---------------------------------------------------------------- resistors: value, width, kit device
# rppd everywhere. (The control pair's degeneration was rhigh at milestone 1, for its temperature coefficient;
# the PTAT tail current of the control pair now makes the control range dV_max/VT independent of corner and
# temperature, and the kit's rhigh model ran ngspice's operating point into NaN at the fast-cold corner.)
# name  value(ohm) width(m) device
foreach {name val w dev} {
    rterm   50      4e-6    rppd
    r1      200     2e-6    rppd
    r2      1000    1e-6    rppd
    rf      350     1e-6    rppd
    rx      400     2e-6    rppd
    rxd     800     2e-6    rppd
    ra      4650    0.5e-6  rppd
    rp      1075    1e-6    rppd
    re      4000    0.5e-6  rppd
    rs      5000    0.5e-6  rppd
    rref    47000   0.5e-6  rppd
    ri      2000    0.5e-6  rppd
    rlp     50000   0.5e-6  rppd
    rvt     53125   0.5e-6  rppd
    rvb     50000   0.5e-6  rppd
    rk      2700    0.5e-6  rppd
} {
    set ::sz(${name}_target) $val
    set ::sz(${name}_w) $w
    set ::sz(${name}_dev) $dev
}

# ---------------------------------------------------------------- capacitors (cap_cmim, square)
# name  value(F)
foreach {name val} {
    cint  6e-12
    clp   1e-12
    cos   1.2e-12
} {
    set ::sz(${name}_target) $val
}

# ---------------------------------------------------------------- kit formulas
# rppd and rhigh, from the kit's xschem symbols (b = 0, m = 1):
#   rppd  R = 70e-6/w  + 260  * l/(w + 6e-9)
#   rhigh R = 1.6e-4/w + 1360 * l/(w - 0.04e-6)
proc ::sz::res_r {dev w l} {
    switch -- $dev {
        rppd  { expr {70.0e-6 / $w + 260.0 * $l / ($w + 6.0e-9)} }
        rhigh { expr {1.6e-4 / $w + 1360.0 * $l / ($w - 0.04e-6)} }
        default { error "unknown resistor device '$dev'" }
    }
}
proc ::sz::res_l {dev r w} {
    switch -- $dev {
        rppd  { set l [expr {($r - 70.0e-6 / $w) * ($w + 6.0e-9) / 260.0}] }
        rhigh { set l [expr {($r - 1.6e-4 / $w) * ($w - 0.04e-6) / 1360.0}] }
        default { error "unknown resistor device '$dev'" }
    }
    set l [expr {round($l / 5e-9) * 5e-9}]
    if {$l < 0.5e-6} { error "$dev for $r ohm at w=$w gives l=$l < 0.5 um: widen or narrow it" }
    return [format %.3fe-6 [expr {$l * 1e6}]]
}
# Folded resistor: the fold plan, one proc shared by the layout (blk::auto draws the segments) and the LVS
# reference (layout/xs2lvs.tcl splits the schematic's card).  A resistor of w x l (um) drawn as n equal series
# segments of ls (each with its own two heads, kit formula) gives the single device's value within 0.1 % when
# ls = rfold_len(kind, w, l, n) (5 nm grid); the error is an error here, not a silent misfit.
proc ::sz::rfold_len {dev w l n} {
    if {![string is integer -strict $n] || $n < 1} { error "rfold_len: segment count '$n' is not a positive integer" }
    set r [::sz::res_r $dev [expr {$w*1e-6}] [expr {$l*1e-6}]]
    if {$n == 1} { return [format %.3f $l] }
    set ls [format %.3f [expr {[::sz::res_l $dev [expr {$r / $n}] [expr {$w*1e-6}]] * 1e6}]]
    set rn [expr {$n * [::sz::res_r $dev [expr {$w*1e-6}] [expr {$ls*1e-6}]]}]
    if {abs($rn - $r) / $r > 1e-3} {
        error "rfold_len: $n x $ls um of $dev w=$w gives [format %.2f $rn] ohm for [format %.2f $r] ohm (> 0.1 %)"
    }
    return $ls
}
# The plan: {n ls} with no segment longer than lmax (um).  The count is made even where the segments stay
# >= 0.5 um (both ends of the resistor on the channel side); a short wide resistor whose even count cannot meet
# 0.1 % stays one device (exact).
proc ::sz::rfold {dev w l lmax} {
    set n0 [expr {int(ceil($l / $lmax - 1e-9))}]
    set n $n0
    if {$n % 2} {incr n}
    if {[catch {set ls [::sz::rfold_len $dev $w $l $n]} e]} {
        if {[string match "*< 0.5 um*" $e] && $l <= $lmax + 1e-9} { return [list 1 [format %.3f $l]] }
        if {[string match "*> 0.1 %*" $e] && $n0 == 1} { return [list 1 [format %.3f $l]] }
        error "rfold: cannot fold $dev $w x $l um into segments <= $lmax um: $e"
    }
    return [list $n $ls]
}
# cap_cmim: square plate, side from value at the nominal density (1.5 fF/um^2); rounded to 5 nm.
proc ::sz::cmim_side {c} {
    set a [expr {$c / 1.5e-3}]        ;# m^2 at 1.5e-3 F/m^2
    return [format %.3fe-6 [expr {round(sqrt($a) / 5e-9) * 5e-3}]]
}

foreach k [array names ::sz *_target] {
    set name [string range $k 0 end-7]
    if {[info exists ::sz(${name}_w)] && ![string match c* $name]} {
        set dev $::sz(${name}_dev)
        set ::sz(${name}_l) [::sz::res_l $dev $::sz($k) $::sz(${name}_w)]
        set ::sz($name) [::sz::res_r $dev $::sz(${name}_w) $::sz(${name}_l)]
    } else {
        set ::sz(${name}_side) [::sz::cmim_side $::sz($k)]
        set ::sz($name) $::sz($k)
    }
}

# ---------------------------------------------------------------- hv MOS units (w, l per unit; m = count)
::sz::set_ \
    mn_w   10e-6  mn_l   1e-6 \
    mp_w   20e-6  mp_l   1e-6 \
    mpv_m  10 \
    mni_w  40e-6  mni_l  1e-6
::sz::set_ \
    mea_w  20e-6  mea_l  2e-6 \
    mc_w   40e-6  mc_l   1e-6 \
    mpx_w  5e-6   mpx_l  0.5e-6 \
    mqc_w  10e-6  mqc_l  1e-6 \
    mdg_w  4e-6   mdg_l  1e-6 \
    mcb_w  40e-6  mcb_l  1e-6 \
    mpe_w  20e-6  mpe_l  2e-6 \
    mxr_w  20e-6  mxr_l  0.5e-6 \
    mpb_w  26e-6
# HCS common-mode return: the PMOS diode MXD at x carries the unused current of both sides (up to i_tas), MXO
# copies mxo_m/mxd_m of it into the NMOS diode MXND (mxnd_m units, source resistor rxd); each NMOS sink MXNP/MXNN
# (mxns_m units, rx) returns half of x's current through its NPN cascode QXP/QXN (base at the P-stack node ps1, one
# VBE above P: the cascode's VCE stays near VBE at every current, the TIS input sees one collector, not an NMOS drain)
::sz::set_ mxd_m 8 mxo_m 2 mxnd_m 2 mxns_m 4 \
    mxn_w  10e-6  mxn_l  0.5e-6

# the control reference is the rppd divider rvt/rvb from VDD (ratiometric to the supply)
set ::sz(vref_ctrl) [expr {$::sz(vdd) * $::sz(rvb) / ($::sz(rvt) + $::sz(rvb))}]

# ---------------------------------------------------------------- mirror ratios (units of i_ref = 50 uA)
# NMOS mirror unit mn (w x l), PMOS unit mp. m = number of parallel units.
::sz::set_ \
    m_tas   20 \
    m_tis   20 \
    m_ef    4  \
    m_ps    2  \
    m_t     1  \
    m_inj   8  \
    m_v2    14 \
    m_b     1  \
    m_y     1
# error-amplifier tail (i_ea) and one-shot charging current, as fractions of a unit by width/length
::sz::set_ \
    mtea_w  1e-6   mtea_l 5e-6 \
    mos_w   2e-6   mos_l  2.5e-6 \
    mx_w    2e-6   mx_l   2e-6
# logic and switches (hv MOS)
::sz::set_ \
    lgn_w 1e-6  lgn_l 0.45e-6 \
    lgp_w 2e-6  lgp_l 0.45e-6 \
    swr_w 10e-6 swr_l 0.5e-6 \
    sws_w 1e-6  sws_l 0.5e-6 \
    swf_w 4e-6  swf_l 0.5e-6 \
    stp_w 0.5e-6 stp_l 20e-6

# fast-settle transconductor (on during the one-shot window only): an hv NMOS pair (mfa) with a PMOS mirror load
# (mfa) on the tail MFTB (mfb: a fraction of the nb unit, i_f), its output into the integrator through the PMOS
# switch MFX. Its slew i_f/CINT and its transconductance set the wake-up; its own offset is left to the precise
# amplifier after the window (a few mV), and the switch isolates the integrator when the tail turns off.
::sz::set_ \
    mfa_w 10e-6 mfa_l 2e-6 \
    mfb_w 4e-6  mfb_l 1e-6 \
    mfx_w 2e-6  mfx_l 0.5e-6
set ::sz(i_f) [expr {$::sz(i_ref) * ($::sz(mfb_w)/$::sz(mfb_l)) / ($::sz(mn_w)/$::sz(mn_l))}]

