* saddle-sense changes of bandwidth while running
.include $ROOT/spice/saddle_sense.spice
.include $ROOT/bench/mirror.spice

* mirror common-mode current and vocm, set by the corner
.param icm=0
.param vocm_ref=0.9

* starting mode, and the mode that the case starts from
.param bw=0
.param flip=0
.param first={abs(bw - flip)}

* input level and overload burst
.param hold=0
.param burst=0
.param t_on=1u
.param t_off={t_on + 10n + 2u}

* changes of bw, the second one after the end of a case that has one only
.param t_first=1u
.param t_second=5u

* drive, load and supply the channel
vdrive drive 0 pwl(0 {hold} {t_on} {hold} {t_on + 10n} {hold + burst} {t_off} {hold + burst} {t_off + 10n} {hold})
xmirror drive inp inn 0 saddle_mirror
xdut inp inn outp outn vocm bw vdd 0 saddle_sense
cloadp outp 0 2p
cloadn outn 0 2p
vocmref vocmref 0 {vocm_ref}
rvocm vocmref vocm 1k
vdd vdd 0 {vdd}

* bandwidth select from a CMOS inverter, 1 ns edges at its input
vlogic logic 0 pwl(0 {(1 - first) * vdd} {t_first} {(1 - first) * vdd} {t_first + 1n} {first * vdd} {t_second} {first * vdd} {t_second + 1n} {(1 - first) * vdd})
xdrvn bwdrive logic 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrvp bwdrive logic vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rbw bwdrive bw 100

.save v(outp) v(outn) v(vocm) v(drive) v(bw)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* change the mode and back, no input
tran 1n 9u
wrdata mode_zero.dat v(outp) v(outn) v(vocm) v(drive) v(bw)

* change the mode and back at full-scale DC input
alterparam hold=50u
reset
tran 1n 9u
wrdata mode_full.dat v(outp) v(outn) v(vocm) v(drive) v(bw)

* change the mode halfway through the overload
alterparam hold=0
alterparam burst=250u
alterparam t_first=2u
alterparam t_second=1
reset
tran 1n 7.01u
wrdata mode_overload.dat v(outp) v(outn) v(vocm) v(drive) v(bw)

* change back halfway through the overload
alterparam flip=1
reset
tran 1n 7.01u
wrdata mode_overload_back.dat v(outp) v(outn) v(vocm) v(drive) v(bw)
.endc
.end
