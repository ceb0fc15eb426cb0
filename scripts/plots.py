#!/usr/bin/env python3
"""plots.py -- the gain plots of docs/ from the benches' own outputs (no simulation here).

  docs/gain_vs_vctrl.png  gain at f_mid versus VCTRL: the CI corners (build/spec/curves_<tag>.tsv), the Monte Carlo
                          samples (build/spec/mccurves_<tag>.tsv), the hand analysis at 27 C (build/analysis/hand.tsv)
                          and the least-squares line over the typical corner's best lin_span window (the spec check's
                          lin_err definition, analysis/model.tcl model::linwin)
  docs/gain_vs_freq.png   gain versus frequency at the typical corner, every fourth VCTRL setting
                          (build/bench/<tag>/ac_vctrl/<typical corner>/acf_<k>, written by bench/ac_vctrl.ctl)

Usage: plots.py ROOT TAG LIN_SPAN_DB TYPICAL_RUN_NAME TYPICAL_TEMP F_MID_MHZ   (TAG: the spec_check run's tag;
`make report` uses sch; the other four are spec/'s, printed by scripts/spec_get.tcl in the Makefile). Matplotlib comes from the
project's venv (installed by the Makefile with CACE). A missing input is an error naming the file.
"""
import os, sys, glob
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

def die(msg):
    sys.stderr.write("plots: error: %s\n" % msg)
    sys.exit(2)

def read_rows(path, ncol):
    if not os.path.isfile(path):
        die("%s not found (run the spec check first: make report)" % path)
    rows = []
    for line in open(path):
        if line.startswith("#") or not line.strip():
            continue
        f = line.split()
        if len(f) < ncol:
            die("%s: malformed line '%s'" % (path, line.strip()))
        rows.append(f)
    return rows

def lsq(sel):
    n = len(sel); sx = sum(p[0] for p in sel); sy = sum(p[1] for p in sel)
    sxx = sum(p[0] * p[0] for p in sel); sxy = sum(p[0] * p[1] for p in sel)
    b = (n * sxy - sx * sy) / (n * sxx - sx * sx); a = (sy - b * sx) / n
    return a, b, max(abs(p[1] - a - b * p[0]) for p in sel)

def linwin(g, span):
    """model::linwin of analysis/model.tcl: best window spanning >= span dB (shortest run from each start)."""
    best = None
    for i in range(len(g)):
        j = i + 1
        while j < len(g) and abs(g[j][1] - g[i][1]) < span:
            j += 1
        if j >= len(g):
            break
        a, b, e = lsq(g[i:j + 1])
        if best is None or e < best[0]:
            best = (e, a, b, g[i][0], g[j][0])
    return best

def main():
    if len(sys.argv) != 7:
        die("usage: plots.py ROOT TAG LIN_SPAN_DB TYPICAL_RUN_NAME TYPICAL_TEMP F_MID_MHZ")
    root, tag, span, typ, ttyp, fmid = sys.argv[1:7]
    try:
        span = float(span); float(ttyp); float(fmid)
    except ValueError:
        die("plots.py: LIN_SPAN_DB, TYPICAL_TEMP and F_MID_MHZ must be numbers (got %s, %s, %s)" % (span, ttyp, fmid))
    spec = os.path.join(root, "build", "spec")
    curves = {}
    for f in read_rows(os.path.join(spec, "curves_%s.tsv" % tag), 3):
        curves.setdefault(f[0], []).append((float(f[1]), float(f[2])))
    if typ not in curves:
        die("curves_%s.tsv has no typical-corner curve" % tag)
    mc = {}
    mcf = os.path.join(spec, "mccurves_%s.tsv" % tag)
    if os.path.isfile(mcf):
        for f in read_rows(mcf, 3):
            mc.setdefault(f[0], []).append((float(f[1]), float(f[2])))
    hand = [(float(f[0]), float(f[1])) for f in read_rows(os.path.join(root, "build", "analysis", "hand.tsv"), 2)]

    fig, ax = plt.subplots(figsize=(7.5, 4.8), dpi=100)
    for k, (sd, g) in enumerate(sorted(mc.items(), key=lambda x: int(x[0]))):
        ax.plot([p[0] for p in g], [p[1] for p in g], color="0.8", lw=0.8,
                label="Monte Carlo, %d samples (typical)" % len(mc) if k == 0 else None)
    # label: the corner's name (hbt_mos_res_cap_temperature, m for minus) with its temperature spelled out
    def label(cn):
        t = cn.rsplit("_", 1)[-1].replace("m", "-")
        return "%s, %s C" % (cn, t)
    names = {cn: label(cn) for cn in curves}
    for cn in sorted(curves):
        g = curves[cn]
        ax.plot([p[0] for p in g], [p[1] for p in g], marker="o", ms=3, lw=1.4, label=names.get(cn, cn))
    ax.plot([p[0] for p in hand], [p[1] for p in hand], "k--", lw=1.2, label="hand analysis, %s C" % ttyp)
    w = linwin(sorted(curves[typ]), span)
    if w:
        e, a, b, lo, hi = w
        ax.plot([lo, hi], [a + b * lo, a + b * hi], color="red", lw=2.2, alpha=0.6,
                label="line over the best %g dB window (typical): max error %.2f dB" % (span, e))
    ax.set_xlabel("VCTRL (V)"); ax.set_ylabel("gain at %s MHz (dB)" % fmid)
    ax.set_title("vga_core: gain versus control voltage (schematic)" if tag == "sch" else "vga_core: gain versus VCTRL (%s)" % tag)
    ax.grid(True, alpha=0.3); ax.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    out1 = os.path.join(root, "docs", "gain_vs_vctrl.png")
    fig.savefig(out1); plt.close(fig)

    d = os.path.join(root, "build", "bench", *([] if tag == "sch" else [tag]), "ac_vctrl", typ)
    files = sorted(glob.glob(os.path.join(d, "acf_*")), key=lambda p: int(p.rsplit("_", 1)[1]))
    if not files:
        die("no gain-versus-frequency data (acf_*) in %s (rerun the spec check: make report)" % d)
    vc = sorted(p[0] for p in curves[typ])
    fig, ax = plt.subplots(figsize=(7.5, 4.8), dpi=100)
    for fpath in files:
        k = int(fpath.rsplit("_", 1)[1])
        if k % 4 != 0:
            continue
        rows = [l.split() for l in open(fpath) if l.strip()]
        fr = [float(r[0]) for r in rows]; gg = [float(r[1]) for r in rows]
        ax.semilogx(fr, gg, lw=1.2, label="VCTRL %.2f V" % vc[k] if k < len(vc) else "setting %d" % k)
    ax.set_xlabel("frequency (Hz)"); ax.set_ylabel("gain (dB)")
    ax.set_title("vga_core: gain versus frequency, typical corner (schematic)" if tag == "sch" else "gain versus frequency (%s)" % tag)
    ax.grid(True, which="both", alpha=0.3); ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    out2 = os.path.join(root, "docs", "gain_vs_freq.png")
    fig.savefig(out2); plt.close(fig)
    print("plots: %s, %s" % (out1, out2))

if __name__ == "__main__":
    main()
