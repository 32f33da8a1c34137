* saddle-sense full-scale step at the ports
.include $ROOT/spice/saddle_sense.spice
.include $ROOT/bench/mirror.spice

* mirror common-mode current and vocm, set by the corner
.param icm=0
.param vocm_ref=0.9

* 50 uA of differential input gives 0.5 V of vod, the full-scale swing
.param step=50e-6
.param t_on=1u

* drive, load and supply the channel
vdrive drive 0 pwl(0 0 {t_on} 0 {t_on + 10n} {step})
xmirror drive inp inn 0 saddle_mirror
xdut inp inn outp outn vocm bw vdd 0 saddle_sense
cloadp outp 0 2p
cloadn outn 0 2p
vocmref vocmref 0 {vocm_ref}
rvocm vocmref vocm 1k
vdd vdd 0 {vdd}

* bandwidth select, static, 0 for the wide mode
.param bw=0
vbw bwdrive 0 {bw * vdd}
rbw bwdrive bw 1k

.save v(outp) v(outn) v(vocm) v(drive)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* step, then 4 us to settle and show any ring
tran 1n 5u
wrdata step.dat v(outp) v(outn) v(vocm) v(drive)
.endc
.end
