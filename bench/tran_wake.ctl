* tran_wake.ctl -- wake-up from EN rising (at t_en) with a small differential sine at the input: the supply is on,
* EN is low until t_en. Writes the output (differential) on a uniform 0.25 ns grid to wake.txt; the runner measures
* the settling of the sine's amplitude (gain within 0.5 dB of its final value) and of the output offset (< 10 mV).
.control
set noaskquit
option reltol=1e-4 abstol=1e-12 vntol=1e-7
alter vctrl dc = $&vctrl_w
tran 0.25n $&t_stop 0 0.25n
linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
wrdata wake.txt vod
.endc
