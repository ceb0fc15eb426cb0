* sparam.ctl -- input reflection S11 (100 ohm differential port) from 1 MHz to 1 GHz at min and max gain.
.control
set noaskquit
* one thread: ngspice's OpenMP device evaluation defaults to 2 threads that spin-wait; with parallel runs on a
* 2-core machine they starve each other (runs 10 to 50 times slower)
set num_threads=1
alter vctrl dc = $&vctrl_max
sp dec 10 1e6 1e9
let s11 = db(S_1_1)
let m = maximum(s11)
meas sp smax max s11
echo "RES s11_maxgain $&smax"
alter vctrl dc = $&vctrl_min
sp dec 10 1e6 1e9
let s11 = db(S_1_1)
meas sp smax max s11
echo "RES s11_mingain $&smax"
.endc
