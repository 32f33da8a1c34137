* saddle-sense release from outputs stuck at a rail
.include $ROOT/spice/saddle_sense.spice
.include $ROOT/bench/mirror.spice

* mirror common-mode current and vocm, set by the corner
.param icm=0
.param vocm_ref=0.9

* channel at rest, ADC load, reference and supply
vdrive drive 0 dc 0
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

* both outputs held at one rail from 1 us to 3 us, then let go
.param rail=1
vrail railnode 0 {rail * vdd}
vforce force 0 pwl(0 0 1u 0 1.01u 1 3u 1 3.01u 0)
.model stuck sw vt=0.5 vh=0 ron=50 roff=1g
sholdp outp railnode force 0 stuck
sholdn outn railnode force 0 stuck

.save v(outp) v(outn) v(vocm) v(force)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* outputs stuck at vdd
tran 1n 5.1u
wrdata cmrail_high.dat v(outp) v(outn) v(vocm) v(force)

* outputs stuck at vss
alterparam rail=0
reset
tran 1n 5.1u
wrdata cmrail_low.dat v(outp) v(outn) v(vocm) v(force)
.endc
.end
