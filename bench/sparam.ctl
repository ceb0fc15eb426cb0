* sparam.ctl -- input reflection S11 (100 ohm differential port) over the s11 band (spec conditions s11_fmin to
* s11_fmax, csparams) at min and max gain.
* Per-point fallback as in ac_vctrl.ctl: an operating point that gmin stepping cannot find is run again with source
* stepping, then with more DC iterations; a setting that fails all three prints no figure (the row fails).
.control
set noaskquit
* one thread: ngspice's OpenMP device evaluation defaults to 2 threads that spin-wait; with parallel runs on a
* 2-core machine they starve each other (runs 10 to 50 times slower)
set num_threads=1
echo SELFCHECK
* points of a complete sweep over the s11 band (spec conditions s11_fmin, s11_fmax; 10 per decade)
let npsp = floor(10*log10(s11_fmax/s11_fmin) + 0.5) + 1
alter vctrl dc = $&vctrl_max
let ok = 0
let try = 0
while ok < npsp
  if try = 1
    option gminsteps=0
    echo "FALLBACK max gain source stepping"
  end
  if try = 2
    option gminsteps=1 itl1=400 itl2=400
    echo "FALLBACK max gain itl1=400"
  end
  if try = 3
    break
  end
  sp dec 10 $&s11_fmin $&s11_fmax
  let ok = length(frequency)
  let try = try + 1
end
option gminsteps=1 itl1=100 itl2=50
if ok < npsp
  echo "RES s11_maxgain nan"
else
  let s11 = db(S_1_1)
  meas sp smax max s11
  echo "RES s11_maxgain $&smax"
end
destroy all
alter vctrl dc = $&vctrl_min
let ok = 0
let try = 0
while ok < npsp
  if try = 1
    option gminsteps=0
    echo "FALLBACK min gain source stepping"
  end
  if try = 2
    option gminsteps=1 itl1=400 itl2=400
    echo "FALLBACK min gain itl1=400"
  end
  if try = 3
    break
  end
  sp dec 10 $&s11_fmin $&s11_fmax
  let ok = length(frequency)
  let try = try + 1
end
option gminsteps=1 itl1=100 itl2=50
if ok < npsp
  echo "RES s11_mingain nan"
else
  let s11 = db(S_1_1)
  meas sp smax max s11
  echo "RES s11_mingain $&smax"
end
.endc
