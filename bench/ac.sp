* saddle-sense transimpedance and bandwidth
.include $ROOT/spice/saddle_sense.spice
.include $ROOT/bench/mirror.spice

* mirror common-mode current and vocm, set by the corner
.param icm=0
.param vocm_ref=0.9

* drive, load and supply the channel
vdrive drive 0 dc 0 ac 1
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

.save v(outp) v(outn)

.control
ac dec 100 10k 1g
let zc = v(outp) - v(outn)
let z = mag(zc)
wrdata ac_z.dat zc

* measure Z, corner and peaking
meas ac zlow find z at=100k > /dev/null
let zcorner = zlow / sqrt(2)
meas ac fcorner when z=zcorner fall=1 > /dev/null
meas ac zmax max z from=100k to=1g > /dev/null

* report
let z_kohm = zlow / 1k
let f3db_mhz = fcorner / 1meg
let peaking_db = db(zmax / zlow)

* The maximum can land on the 100 kHz point itself and read a hair below zero.
if peaking_db < 0
  let peaking_db = 0
end
echo "z_kohm = $&z_kohm"
echo "f3db_mhz = $&f3db_mhz"
echo "peaking_db = $&peaking_db"
.endc
.end
