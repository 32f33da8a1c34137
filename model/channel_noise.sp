* saddle-sense channel output noise to the sampling band

* KLU breaks .noise in ngspice, so the sparse solver is forced here.
.options sparse

* supply and common-mode reference
vvdd vdd 0 {vdd}
vvocm vocm_src 0 {vocm_ref}
rvocm vocm_src vocm 1k

* bandwidth select, static
vbw bwdrive 0 {bw * vdd}
rbw bwdrive bw 1k

* mirror model, driven
vdrive drive 0 dc 0 ac 1
xmirror drive inp inn 0 saddle_mirror

* channel blocks
xrauch inp inn gp gn outp outn bw vdd 0 saddle_rauch
xota gp gn outp outn outp outn vcmc ibota vdd 0 saddle_ota
xcmfb outp outn vocm vcmc ibcmfb vdd 0 saddle_cmfb
xbias ibota ibcmfb vdd 0 saddle_bias
cloadp outp 0 2p
cloadn outn 0 2p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
noise v(outp,outn) vdrive dec 20 1k 500meg 1
setplot noise1
wrdata channel_noise.dat onoise_spectrum
setplot noise2
let noise_uvrms = onoise_total / 1u
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
