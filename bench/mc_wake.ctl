* mc_wake.ctl -- wake-up at maximum gain under mismatch: for every seed from seed0 to seed1, the transient of
* tran_wake.ctl; the output is written to wake_<seed>.txt (seeds 1..9 only per chunk name; see the runner).
.control
set noaskquit
* one thread: ngspice's OpenMP device evaluation defaults to 2 threads that spin-wait; with parallel runs on a
* 2-core machine they starve each other (runs 10 to 50 times slower)
set num_threads=1
option reltol=1e-4 abstol=1e-12 vntol=1e-7
let s = seed0
while s <= seed1
  setseed $&s
  reset
  alter vctrl dc = $&vctrl_w
  tran 0.5n $&t_stop 0 0.5n
  linearize v(outp) v(outn)
  let vod = v(outp) - v(outn)
  wrdata wake_$&s.txt vod
  echo "MCWAKE $&s"
  destroy all
  let s = s + 1
end
.endc
