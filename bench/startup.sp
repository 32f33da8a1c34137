* saddle-sense start-up from a supply ramp
.include $ROOT/spice/saddle_sense.spice
.include $ROOT/bench/mirror.spice

* mirror common-mode current and vocm, set by the corner
.param icm=0
.param vocm_ref=0.9
.param ramp=10u

* drive, load and supply the channel
vdrive drive 0 dc 0
xmirror drive inp inn 0 saddle_mirror
xdut inp inn outp outn vocm bw vdd 0 saddle_sense
cloadp outp 0 2p
cloadn outn 0 2p
vocmref vocmref 0 {vocm_ref}
rvocm vocmref vocm 1k
vdd vdd 0 pwl(0 0 {ramp} {vdd})

* bandwidth select, tied to the supply for the narrow mode or to ground
.param bw=0
ebw bwdrive 0 vdd 0 {bw}
rbw bwdrive bw 1k

.save v(outp) v(outn) v(vocm) v(vdd)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* ramp the supply in 10 us
tran 5n 30u
wrdata startup_fast.dat v(outp) v(outn) v(vocm) v(vdd)

* A slow ramp draws almost no displacement current, so only the start-up
* device can lift the bias out of its zero-current state. Data is kept from
* 1 us before the end of the ramp only. Steps of up to 1 us resolve settling
* well inside the 10 us row and keep the 10 ms run short.
alterparam ramp=10m
reset
tran 5n 10.02m 9.999m 1u
wrdata startup_slow.dat v(outp) v(outn) v(vocm) v(vdd)
.endc
.end
