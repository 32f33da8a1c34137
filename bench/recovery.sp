* saddle-sense overload recovery
.include $ROOT/spice/saddle_sense.spice
.include $ROOT/bench/mirror.spice

* mirror common-mode current and vocm, set by the corner
.param icm=0
.param vocm_ref=0.9

* overload timing
.param full=1
.param overload={full * 250e-6 + (1 - full) * 2 * (vdd - 0.95) / 1e4}
.param vocm_run={full * vocm_ref + (1 - full) * 0.95}
.param fall=10n
.param t_on=1u
.param t_off={t_on + 10n + 2u}

* drive, load and supply the channel
vdrive drive 0 pwl(0 0 {t_on} 0 {t_on + 10n} {overload} {t_off} {overload} {t_off + fall} 0)
xmirror drive inp inn 0 saddle_mirror
xdut inp inn outp outn vocm bw vdd 0 saddle_sense
cloadp outp 0 2p
cloadn outn 0 2p
vocmref vocmref 0 {vocm_run}
rvocm vocmref vocm 1k
vdd vdd 0 {vdd}

* bandwidth select, static, 0 for the wide mode
.param bw=0
vbw bwdrive 0 {bw * vdd}
rbw bwdrive bw 1k

.save v(outp) v(outn) v(vocm) v(drive) v(xdut.xota.lsp) v(xdut.xota.lsn)

* The LFB pair's sources inside the OTA give its tail steering. ngspice
* writes no file where a probe is missing, which the post reads as a failure.

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* overload five times full scale
tran 1n 6.1u
wrdata recovery_both.dat v(outp) v(outn) v(vocm) v(drive)
wrdata recovery_both_lfb.dat v(xdut.xota.lsp) v(xdut.xota.lsn)

* clip one output only
* With vocm at the top of its range, a differential half swing of
* vdd - 0.95 V runs the upper output into the supply while the lower one
* stays clear of ground, at each of the three corners.
alterparam full=0
reset
tran 1n 6.1u
wrdata recovery_one.dat v(outp) v(outn) v(vocm) v(drive)
wrdata recovery_one_lfb.dat v(xdut.xota.lsp) v(xdut.xota.lsn)

* release five times full scale over 5 us
alterparam full=1
alterparam fall=5u
reset
tran 1n 11.1u
wrdata recovery_ramp.dat v(outp) v(outn) v(vocm) v(drive)
wrdata recovery_ramp_lfb.dat v(xdut.xota.lsp) v(xdut.xota.lsn)
.endc
.end
