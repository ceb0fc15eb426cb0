* fit_ac.ctl -- model fit (scripts/va_fit.tcl): the full AC response at nk equally spaced VCTRL knots from vctrl_min
* to vctrl_max (files fitac_<k>: frequency, re/im of v(outp,outn)/v(inp,inn), re/im of the differential input
* impedance from the 2 x 50 ohm source), then the differential output impedance at the knots zk0 zk1 zk2 (files
* zout_<k>: 1 A from the test source Iz, added by the fit script, into outp and out of outn, the input source off).
* Same bench (tb_core) and bench.inc as ac_vctrl; the first line of an included control file must be a comment.
.control
set noaskquit
* one thread: ngspice's OpenMP device evaluation defaults to 2 threads that spin-wait; with parallel runs on a
* 2-core machine they starve each other (runs 10 to 50 times slower)
set num_threads=1
let k = 0
while k < nk
  let vc = vctrl_min + (vctrl_max - vctrl_min) * k / (nk - 1)
  alter vctrl dc = $&vc
  ac dec 20 1e6 20e9
  let h = v(outp,outn)/v(inp,inn)
  let zin = 100*v(inp,inn)/(1 - v(inp,inn))
  wrdata fitac_$&k h zin
  destroy all
  let k = k + 1
end
alter @vsig[acmag] = 0
alter @iz[acmag] = 1
let j = 0
while j < 3
  let kk = zk0
  if j = 1
    let kk = zk1
  end
  if j = 2
    let kk = zk2
  end
  let vc = vctrl_min + (vctrl_max - vctrl_min) * kk / (nk - 1)
  alter vctrl dc = $&vc
  ac dec 20 1e6 20e9
  let zo = v(outp,outn)
  wrdata zout_$&kk zo
  destroy all
  let j = j + 1
end
.endc
