* saddle-sense channel transimpedance

* supply and common-mode reference
vvdd vdd 0 {vdd}

* bandwidth select, static
vbw bwdrive 0 {bw * vdd}
rbw bwdrive bw 1k
vvocm vocm_src 0 {vocm_ref}
rvocm vocm_src vocm 1k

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
ac dec 100 10k 1g
let z = v(outp) - v(outn)
wrdata channel_ac.dat z
.endc
.end
