* noise.ctl -- input-referred noise density at maximum gain, referred to the differential input pins:
* output noise of v(outp,outn) divided by |v(outp,outn)/v(inp,inn)| on the same frequency grid.
* The 50 ohm source resistors are noiseless (noisy=0 in the bench), the termination is not.
.control
set noaskquit
* one thread: ngspice's OpenMP device evaluation defaults to 2 threads that spin-wait; with parallel runs on a
* 2-core machine they starve each other (runs 10 to 50 times slower)
set num_threads=1
alter vctrl dc = $&vctrl_max
ac dec 10 $&noise_fmin $&noise_fmax
let hpin = mag(v(outp,outn)/v(inp,inn))
setplot ac1
noise v(outp,outn) vsig dec 10 $&noise_fmin $&noise_fmax
setplot noise1
let en = onoise_spectrum / ac1.hpin
let fr = frequency
let k = 0
let n = length(en)
while k < n
  let a = fr[k]
  let b = en[k]
  echo "ROW $&a $&b"
  let k = k + 1
end
.endc
