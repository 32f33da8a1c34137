* saddle-sense idle current and offset
.include $ROOT/spice/saddle_sense.spice
.include $ROOT/bench/mirror.spice

.param icm=0

* drive, load and supply the channel
vdrive drive 0 dc 0
xmirror drive inp inn 0 saddle_mirror
xdut inp inn outp outn vocm bw vdd 0 saddle_sense
cloadp outp 0 2p
cloadn outn 0 2p
vocmref vocmref 0 0.9
rvocm vocmref vocm 1k
vdd vdd 0 {vdd}

* bandwidth select, static, 0 for the wide mode
.param bw=0
vbw bwdrive 0 {bw * vdd}
rbw bwdrive bw 1k

.save v(outp) v(outn) i(vdd)

.control
* Idle figures come from a transient, because a failed operating point
* would silently become a transient one and leave the channel unsettled.
tran 5n 5u

* average the last microsecond
meas tran isupply avg i(vdd) from=4u to=5u > /dev/null
let vod = v(outp) - v(outn)
meas tran voffset find vod at=5u > /dev/null

* report
let idd_ma = -isupply / 1m
let vos_mv = voffset / 1m
echo "idd_ma = $&idd_ma"
echo "vos_mv = $&vos_mv"
.endc
.end
