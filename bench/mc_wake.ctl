* mc_wake.ctl -- wake-up at maximum gain under mismatch: for every seed from seed0 to seed1, the transient of
* tran_wake.ctl; the output is written to the file wake_<seed> (no extension: ngspice would read `$&s.txt` as the
* vector `s.txt`, an error that left every sample's file unnamed until this was found); the runner requires one
* file per seed.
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
  wrdata wake_$&s vod
  echo "MCWAKE $&s"
  destroy all
  let s = s + 1
end
.endc
