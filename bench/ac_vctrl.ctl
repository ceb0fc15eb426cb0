* ac_vctrl.ctl -- AC sweep over the control voltage: mid-band gain (at f_mid) and the upper 3-dB frequency at
* vctrl_points settings from vctrl_min to vctrl_max. One line per setting: ROW vctrl gain_dB bw_Hz.
.control
set noaskquit
* one thread: ngspice's OpenMP device evaluation defaults to 2 threads that spin-wait; with parallel runs on a
* 2-core machine they starve each other (runs 10 to 50 times slower)
set num_threads=1
let k = 0
while k < npts
  let vc = vctrl_min + (vctrl_max - vctrl_min) * k / (npts - 1)
  alter vctrl dc = $&vc
  ac dec 20 1e6 10e9
  let g = db(v(outp,outn)/v(inp,inn))
  meas ac gmid find g at=$&f_mid
  let gm3 = gmid - 3
  meas ac bw when g=$&gm3 fall=last
  if bw > 0
    echo "ROW $&vc $&gmid $&bw"
  else
    echo "ROW $&vc $&gmid nan"
  end
  destroy all
  let k = k + 1
end
.endc
