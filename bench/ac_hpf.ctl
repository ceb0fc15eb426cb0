* ac_hpf.ctl -- the offset loop's high-pass corner at maximum gain: the gain-versus-frequency curve from hpf_fmin to
* f_ac_stop (spec conditions, csparams) as lines "CURVE hpf f gain_dB"; the corner (scanning down from f_mid, the
* first point 3 dB below the gain at f_mid) is read off them by measure::hpf (scripts/lib/measure.tcl).
.control
set noaskquit
* one thread: ngspice's OpenMP device evaluation defaults to 2 threads that spin-wait; with parallel runs on a
* 2-core machine they starve each other (runs 10 to 50 times slower)
set num_threads=1
alter vctrl dc = $&vctrl_max
ac dec 40 $&hpf_fmin $&f_ac_stop
let g = db(v(outp,outn)/v(inp,inn))
meas ac gmid find g at=$&f_mid
echo "RES gmid $&gmid"
let fr = real(frequency)
let i = 0
let n = length(g)
while i < n
  let fi = fr[i]
  let gi = g[i]
  echo "CURVE hpf $&fi $&gi"
  let i = i + 1
end
.endc
