* ac_vctrl.ctl -- AC sweep over the control voltage, f_ac_start to f_ac_stop (spec conditions, csparams): the
* mid-band gain (at f_mid) at vctrl_points settings from vctrl_min to vctrl_max, and each setting's gain-versus-
* frequency curve. Per setting: lines "CURVE vctrl f gain_dB" (every point of the sweep), then "ROW vctrl gain_dB".
* The 3-dB bandwidth (first falling crossing of gmid - 3 dB above f_mid) and the peaking are read off the CURVE lines
* by measure::bw3 (scripts/lib/measure.tcl), the one reading of the spec check, CACE and the views.
* Per-point fallback: an operating point that gmin stepping cannot find (about 1 in 40 under mismatch) is run again
* with source stepping (gminsteps=0), then with more DC iterations (gminsteps=1 is ngspice's default, dynamic gmin
* stepping). Each AC run's operating point is checked: the source resistors sit behind DC-blocking capacitors, so
* a point whose solution puts DC current through them (the AC's own operating point, kept by
* option keepopinfo) is a stale Newton iterate that ngspice
* returned after its stepping failed (seen under mismatch: the core dead, -80 dB); it is rejected like a failed point. SELFCHECK tells the runner that a failed first
* attempt in stderr is handled here, and the runner requires every point's figures instead (a point that fails all
* three prints nan and fails its row). FALLBACK lines name the points that needed it.
.control
set noaskquit
* one thread: ngspice's OpenMP device evaluation defaults to 2 threads that spin-wait; with parallel runs on a
* 2-core machine they starve each other (runs 10 to 50 times slower)
set num_threads=1
* keep the operating point each AC analysis linearises about (checked below)
option keepopinfo
echo SELFCHECK
let k = 0
let ok = 0
let try = 0
* points of a complete sweep (20 per decade)
let npac = floor(20*log10(f_ac_stop/f_ac_start) + 0.5) + 1
while k < npts
  let vc = vctrl_min + (vctrl_max - vctrl_min) * k / (npts - 1)
  alter vctrl dc = $&vc
  let ok = 0
  let try = 0
  while ok < npac
    if try = 1
      option gminsteps=0
      echo "FALLBACK $&vc source stepping"
    end
    if try = 2
      option gminsteps=1 itl1=400 itl2=400
      echo "FALLBACK $&vc itl1=400"
    end
    if try = 3
      break
    end
*   no plot of an earlier attempt may stand in for a failed one
    destroy all
    ac dec 20 $&f_ac_start $&f_ac_stop
    let ok = length(v(outp))
    if ok < npac
      echo "FALLBACK $&vc operating point of the AC analysis failed"
      let ok = 0
    end
    if ok > 0
*   the AC analysis's own operating point (option keepopinfo: the plot before the AC plot). KCL at the DC-blocked
*   source resistors: no DC current may flow in them (a stale Newton iterate does)
      setplot previous
      let dcin = abs(v(spc) - v(inp)) + abs(v(snc) - v(inn))
      setplot next
      if dcin > 1e-5
        echo "FALLBACK $&vc false operating point (source resistors carry DC)"
        let ok = 0
      end
    end
    let try = try + 1
  end
  option gminsteps=1 itl1=100 itl2=50
  if ok < npac
    echo "ROW $&vc nan"
  else
    let g = db(v(outp,outn)/v(inp,inn))
*   the response of this setting for the plots (scripts/plots.py): frequency and gain, file acf_<index>
    wrdata acf_$&k g
    meas ac gmid find g at=$&f_mid
*   the curve for measure::bw3
    let fr = real(frequency)
    let i = 0
    let n = length(g)
    while i < n
      let fi = fr[i]
      let gi = g[i]
      echo "CURVE $&vc $&fi $&gi"
      let i = i + 1
    end
    echo "ROW $&vc $&gmid"
  end
  destroy all
  let k = k + 1
end
.endc
