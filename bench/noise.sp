* saddle-sense output noise
.include $ROOT/spice/saddle_sense.spice
.include $ROOT/bench/mirror.spice

.param icm=0

* KLU breaks .noise in ngspice, so the sparse solver is forced here.
.options sparse

* drive, load and supply the channel
vdrive drive 0 dc 0 ac 1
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

.control
noise v(outp,outn) vdrive dec 50 1k 20meg 1

* write the output noise density
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat onoise_spectrum
setplot noise2

* sum the network resistors
let rf_sq = onoise_total_r.xdut.xrauch.xrfp1.rbody^2 + onoise_total_r.xdut.xrauch.xrfp1.rhead^2
let rf_sq = rf_sq + onoise_total_r.xdut.xrauch.xrfp2.rbody^2 + onoise_total_r.xdut.xrauch.xrfp2.rhead^2
let rf_sq = rf_sq + onoise_total_r.xdut.xrauch.xrfp3.rbody^2 + onoise_total_r.xdut.xrauch.xrfp3.rhead^2
let rf_sq = rf_sq + onoise_total_r.xdut.xrauch.xrfp4.rbody^2 + onoise_total_r.xdut.xrauch.xrfp4.rhead^2
let rf_sq = rf_sq + onoise_total_r.xdut.xrauch.xrfn1.rbody^2 + onoise_total_r.xdut.xrauch.xrfn1.rhead^2
let rf_sq = rf_sq + onoise_total_r.xdut.xrauch.xrfn2.rbody^2 + onoise_total_r.xdut.xrauch.xrfn2.rhead^2
let rf_sq = rf_sq + onoise_total_r.xdut.xrauch.xrfn3.rbody^2 + onoise_total_r.xdut.xrauch.xrfn3.rhead^2
let rf_sq = rf_sq + onoise_total_r.xdut.xrauch.xrfn4.rbody^2 + onoise_total_r.xdut.xrauch.xrfn4.rhead^2
let r1_sq = onoise_total_r.xdut.xrauch.xr1p.rbody^2 + onoise_total_r.xdut.xrauch.xr1p.rhead^2
let r1_sq = r1_sq + onoise_total_r.xdut.xrauch.xr1n.rbody^2 + onoise_total_r.xdut.xrauch.xr1n.rhead^2

* report
let vn_uvrms = onoise_total / 1u
let rf_uvrms = sqrt(rf_sq) / 1u
let r1_uvrms = sqrt(r1_sq) / 1u
echo "rf_uvrms = $&rf_uvrms"
echo "r1_uvrms = $&r1_uvrms"

* A silent poly model would read low and pass, so the total is withheld
* unless both feedback resistors show their thermal noise.
if rf_uvrms > 10 & r1_uvrms > 10
  echo "vn_uvrms = $&vn_uvrms"
else
  echo "poly resistors of the network show no noise; vn_uvrms withheld"
end
.endc
.end
