* tran_wake.ctl -- wake-up from EN rising (at t_en) with a small differential sine at the input: the supply is on,
* EN is low until t_en. Writes the output (differential) on a uniform 0.5 ns grid (40 points per period of the
* 20 MHz sine; 0.25 ns and 1 ns grids gave the same t_gain, t_offset and final amplitude to 0.3 %, typical corner) to wake.txt; the runner measures
* the settling of the sine's amplitude (gain within 0.5 dB of its final value) and of the output offset (< 10 mV).
.control
set noaskquit
* one thread: ngspice's OpenMP device evaluation defaults to 2 threads that spin-wait; with parallel runs on a
* 2-core machine they starve each other (runs 10 to 50 times slower)
set num_threads=1
option reltol=1e-4 abstol=1e-12 vntol=1e-7
alter vctrl dc = $&vctrl_w
tran 0.5n $&t_stop 0 0.5n
linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
wrdata wake.txt vod
.endc
