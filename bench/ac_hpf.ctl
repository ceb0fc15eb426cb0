* ac_hpf.ctl -- the offset loop's high-pass corner at maximum gain: the low-frequency point where the gain is
* 3 dB below its value at f_mid.
.control
set noaskquit
* one thread: ngspice's OpenMP device evaluation defaults to 2 threads that spin-wait; with parallel runs on a
* 2-core machine they starve each other (runs 10 to 50 times slower)
set num_threads=1
alter vctrl dc = $&vctrl_max
ac dec 40 1e3 100e6
let g = db(v(outp,outn)/v(inp,inn))
meas ac gmid find g at=$&f_mid
let gm3 = gmid - 3
meas ac fhp when g=$&gm3 rise=1
echo "RES gmid $&gmid"
echo "RES fhp $&fhp"
.endc
