* saddle-sense output common-mode step from vocm at the ports
.include $ROOT/spice/saddle_sense.spice
.include $ROOT/bench/mirror.spice

* mirror common-mode current and vocm, set by the corner
.param icm=0
.param vocm_ref=0.9

* vocm steps up by 10 mV and back, each level held 4 us
.param vocm_step=10m
.param edge=5n
.param t_up=1u
.param t_down=5u

* hold the inputs at rest, load and supply the channel
vdrive drive 0 0
xmirror drive inp inn 0 saddle_mirror
xdut inp inn outp outn vocm bw vdd 0 saddle_sense
cloadp outp 0 2p
cloadn outn 0 2p
vocmref vocmref 0 pwl(0 {vocm_ref} {t_up} {vocm_ref} {t_up + edge} {vocm_ref + vocm_step}
+ {t_down} {vocm_ref + vocm_step} {t_down + edge} {vocm_ref})
rvocm vocmref vocm 1k
vdd vdd 0 {vdd}

* bandwidth select, static, 0 for the wide mode
.param bw=0
vbw bwdrive 0 {bw * vdd}
rbw bwdrive bw 1k

.save v(outp) v(outn) v(vocm)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* both edges, each followed by 4 us to settle and show any ring
tran 1n 9u
wrdata vocmstep.dat v(outp) v(outn) v(vocm)
.endc
.end
