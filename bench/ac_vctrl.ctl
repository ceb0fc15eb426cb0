* ac_vctrl.ctl -- AC sweep over the control voltage: mid-band gain (at f_mid) and the upper 3-dB frequency at
* vctrl_points settings from vctrl_min to vctrl_max. One line per setting: ROW vctrl gain_dB bw_Hz.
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
while k < npts
  let vc = vctrl_min + (vctrl_max - vctrl_min) * k / (npts - 1)
  alter vctrl dc = $&vc
  let ok = 0
  let try = 0
  while ok < 81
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
    ac dec 20 1e6 10e9
    let ok = length(v(outp))
    if ok < 81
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
  if ok < 81
    echo "ROW $&vc nan nan"
  else
    let g = db(v(outp,outn)/v(inp,inn))
*   the response of this setting for the plots (scripts/plots.py): frequency and gain, file acf_<index>
    wrdata acf_$&k g
    meas ac gmid find g at=$&f_mid
    let gm3 = gmid - 3
    meas ac bw when g=$&gm3 fall=last
    if bw > 0
      echo "ROW $&vc $&gmid $&bw"
    else
      echo "ROW $&vc $&gmid nan"
    end
  end
  destroy all
  let k = k + 1
end
.endc
