* mc_offset.ctl -- one Monte Carlo sample of the output offset after the DC-offset loop, at maximum gain (the
* operating point, as bench/mc.ctl's MCOS line). For CACE: one ngspice process per sample, the deck loads the kit's
* *_mismatch sections and sets `.options seed=N` (N = CACE's iteration), so every sample is a fixed, repeatable seed.
* (bench/mc.ctl loops over seeds inside one process with setseed/reset instead: there `.options seed` would make
* every sample the same.) Prints: RES vos <V>.
.control
set noaskquit
* one thread: ngspice's OpenMP device evaluation defaults to 2 threads that spin-wait; with parallel runs on a
* 2-core machine they starve each other (runs 10 to 50 times slower)
set num_threads=1
alter vctrl dc = $&vctrl_max
op
let vos = v(outp) - v(outn)
echo "RES vos $&vos"
.endc
