* mc.ctl -- Monte Carlo with the kit's mismatch sections (the runner loads *_mismatch): for every seed from
* seed0 to seed1 (one ngspice process runs a chunk; `setseed` then `reset` draws new mismatch values):
*   MCOS seed vos            output offset after the loop, maximum gain (operating point)
*   MCROW seed vctrl g       the AC sweep over the control voltage, f_ac_start to f_ac_stop (gain at f_mid)
*   MCCURVE seed vctrl f g   that setting's gain-versus-frequency curve (every point), printed before its MCROW:
*                            the 3-dB bandwidth is read off it by measure::bw3 (scripts/lib/measure.tcl)
* Loop vectors live in the const plot: they are made before any analysis and updated after `destroy all`.
* Per-point fallback: an operating point that gmin stepping cannot find (about 1 in 40 under mismatch) is run again
* with source stepping (gminsteps=0), then with more DC iterations (gminsteps=1 is ngspice's default, dynamic gmin
* stepping); SELFCHECK tells the runner that a failed first
* attempt in stderr is handled here, and the runner requires every point's figures instead (a point that fails all
* three prints nan and fails its row). Every operating point is checked (the offset's by its node voltages, each
* AC run's own, kept by option keepopinfo): the source resistors sit behind DC-blocking capacitors, so a solution with DC
* current in them is a stale Newton iterate that ngspice returned after its stepping failed (seen: the whole core
* dead, -80 to -110 dB at one setting); it is rejected and retried. FALLBACK lines name the points that needed it.
.control
set noaskquit
* one thread: ngspice's OpenMP device evaluation defaults to 2 threads that spin-wait; with parallel runs on a
* 2-core machine they starve each other (runs 10 to 50 times slower)
set num_threads=1
* keep the operating point each AC analysis linearises about (checked below)
option keepopinfo
echo SELFCHECK
let s = seed0
let k = 0
let vc = 0
let ok = 0
let try = 0
* points of a complete AC sweep (10 per decade)
let npac = floor(10*log10(f_ac_stop/f_ac_start) + 0.5) + 1
while s <= seed1
  setseed $&s
  reset
  alter vctrl dc = $&vctrl_max
  let ok = 0
  let try = 0
  while ok < 1
    if try = 1
      option gminsteps=0
      echo "FALLBACK $&s op source stepping"
    end
    if try = 2
      option gminsteps=1 itl1=400 itl2=400
      echo "FALLBACK $&s op itl1=400"
    end
    if try = 3
      break
    end
    op
    let ok = length(v(outp))
    if ok > 0
      let dcin = abs(v(spc) - v(inp)) + abs(v(snc) - v(inn))
      if dcin > 1e-5
        echo "FALLBACK $&s op false operating point (source resistors carry DC)"
        let ok = 0
      end
    end
    let try = try + 1
  end
  option gminsteps=1 itl1=100 itl2=50
  if ok < 1
    echo "MCOS $&s nan"
  else
    let vos = v(outp) - v(outn)
    echo "MCOS $&s $&vos"
  end
  destroy all
  let k = 0
  while k < npts
    let vc = vctrl_min + (vctrl_max - vctrl_min) * k / (npts - 1)
    alter vctrl dc = $&vc
    let ok = 0
    let try = 0
    while ok < npac
      if try = 1
        option gminsteps=0
        echo "FALLBACK $&s $&vc source stepping"
      end
      if try = 2
        option gminsteps=1 itl1=400 itl2=400
        echo "FALLBACK $&s $&vc itl1=400"
      end
      if try = 3
        break
      end
*   no plot of an earlier attempt may stand in for a failed one
      destroy all
      ac dec 10 $&f_ac_start $&f_ac_stop
      let ok = length(v(outp))
      if ok < npac
        echo "FALLBACK $&s $&vc operating point of the AC analysis failed"
        let ok = 0
      end
      if ok > 0
*   the AC analysis's own operating point (option keepopinfo: the plot before the AC plot). KCL at the DC-blocked
*   source resistors: no DC current may flow in them (a stale Newton iterate does)
        setplot previous
        let dcin = abs(v(spc) - v(inp)) + abs(v(snc) - v(inn))
        setplot next
        if dcin > 1e-5
          echo "FALLBACK $&s $&vc false operating point (source resistors carry DC)"
          let ok = 0
        end
      end
      let try = try + 1
    end
    option gminsteps=1 itl1=100 itl2=50
    if ok < npac
      echo "MCROW $&s $&vc nan"
    else
      let g = db(v(outp,outn)/v(inp,inn))
      meas ac gmid find g at=$&f_mid
      let fr = real(frequency)
      let i = 0
      let n = length(g)
      while i < n
        let fi = fr[i]
        let gi = g[i]
        echo "MCCURVE $&s $&vc $&fi $&gi"
        let i = i + 1
      end
      echo "MCROW $&s $&vc $&gmid"
    end
    destroy all
    let k = k + 1
  end
  let s = s + 1
end
.endc
