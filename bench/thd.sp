* saddle-sense distortion at 1 MHz
.include $ROOT/spice/saddle_sense.spice
.include $ROOT/bench/mirror.spice

* mirror common-mode current and vocm, set by the corner
.param icm=0
.param vocm_ref=0.9

* drive, load and supply the channel
vdrive drive 0 dc 0 ac 1 sin(0 1u 1meg)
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

* clean reference for the FFT floor
vclean clean 0 sin(0 0.5 1meg)
rclean clean cleanout 10k
cclean cleanout 0 10p

.save v(outp) v(outn) v(cleanout) v(xdut.xota.lsp) v(xdut.xota.lsn)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* find |Z| at 1 MHz
ac lin 1 1meg 1meg
let zmag = mag(v(outp) - v(outn))
let amplitude = 0.5 / zmag
echo "drive amplitude for 1 Vpp: $&amplitude A"

* set the drive to 1 Vpp at the output
alter @vdrive[sin] = [ 0 $&amplitude 1meg ]

* run five periods after 3 us of settling
tran 0.5n 8u 2.5u 1n
wrdata thd.dat v(outp) v(outn) v(cleanout)

* LFB pair inside the OTA, for its tail steering
* ngspice writes no file where a probe is missing, which the post reads as
* a failure.
wrdata thd_lfb.dat v(xdut.xota.lsp) v(xdut.xota.lsn)
.endc
.end
