* mc.ctl -- Monte Carlo with the kit's mismatch sections (the runner loads *_mismatch): for every seed from
* seed0 to seed1 (one ngspice process runs a chunk; `setseed` then `reset` draws new mismatch values):
*   MCOS seed vos            output offset after the loop, maximum gain (operating point)
*   MCROW seed vctrl g bw    the AC sweep over the control voltage (gain at f_mid, upper 3-dB frequency)
* Loop vectors live in the const plot: they are made before any analysis and updated after `destroy all`.
.control
set noaskquit
* one thread: ngspice's OpenMP device evaluation defaults to 2 threads that spin-wait; with parallel runs on a
* 2-core machine they starve each other (runs 10 to 50 times slower)
set num_threads=1
let s = seed0
let k = 0
let vc = 0
while s <= seed1
  setseed $&s
  reset
  alter vctrl dc = $&vctrl_max
  op
  let vos = v(outp) - v(outn)
  echo "MCOS $&s $&vos"
  destroy all
  let k = 0
  while k < npts
    let vc = vctrl_min + (vctrl_max - vctrl_min) * k / (npts - 1)
    alter vctrl dc = $&vc
    ac dec 10 1e6 10e9
    let g = db(v(outp,outn)/v(inp,inn))
    meas ac gmid find g at=$&f_mid
    let gm3 = gmid - 3
    meas ac bw when g=$&gm3 fall=last
    if bw > 0
      echo "MCROW $&s $&vc $&gmid $&bw"
    else
      echo "MCROW $&s $&vc $&gmid nan"
    end
    destroy all
    let k = k + 1
  end
  let s = s + 1
end
.endc
