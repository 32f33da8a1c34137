* saddle-sense OTA two-port in the channel

* supply and common-mode reference
vvdd vdd 0 {vdd}

* bandwidth select, static
vbw bwdrive 0 {bw * vdd}
rbw bwdrive bw 1k
vvocm vocm_src 0 {vocm_ref}
rvocm vocm_src vocm 1k

* mirror model at each input, with no signal
vdrive drive 0 dc 0
xmirror drive inp inn 0 saddle_mirror

* channel blocks, the OTA's pins behind ammeters
xrauch inp inn gp gn outp outn bw vdd 0 saddle_rauch
xota gp_ota gn_ota outp_ota outn_ota outp_ota outn_ota vcmc ibota vdd 0 saddle_ota
xcmfb outp outn vocm vcmc ibcmfb vdd 0 saddle_cmfb
xbias ibota ibcmfb vdd 0 saddle_bias
cloadp outp 0 2p
cloadn outn 0 2p
vgp gp gp_ota dc 0
vgn gn gn_ota dc 0
vop outp outp_ota dc 0
von outn outn_ota dc 0

* differential injections on the network's side of the ammeters
igp 0 gp dc 0 ac 0
ign 0 gn dc 0 ac 0 180
iop 0 outp dc 0 ac 0
ion 0 outn dc 0 ac 0 180

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let vg_cm = (v(gp_ota) + v(gn_ota)) / 2
echo "vg_cm = $&vg_cm"

* inject at the gates
alter @igp[acmag] = 1
alter @ign[acmag] = 1
ac dec 20 1k 2g
let v1 = v(gp_ota) - v(gn_ota)
let v2 = v(outp_ota) - v(outn_ota)
let i1 = (vgp#branch - vgn#branch) / 2
let i2 = (vop#branch - von#branch) / 2
wrdata twoport_gate.dat v1 v2 i1 i2

* inject at the outputs
alter @igp[acmag] = 0
alter @ign[acmag] = 0
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac dec 20 1k 2g
let v1 = v(gp_ota) - v(gn_ota)
let v2 = v(outp_ota) - v(outn_ota)
let i1 = (vgp#branch - vgn#branch) / 2
let i2 = (vop#branch - von#branch) / 2
wrdata twoport_output.dat v1 v2 i1 i2
.endc
.end
