* saddle-sense network six-port in the channel

* supply and common-mode reference
vvdd vdd 0 {vdd}
vbw bwdrive 0 {bw * vdd}
rbw bwdrive bw 1k
vvocm vocm_src 0 {vocm_ref}
rvocm vocm_src vocm 1k

* mirror model at each input, with no signal
vdrive drive 0 dc 0
xmirror drive inp_ch inn_ch 0 saddle_mirror

* channel blocks, the network's pins behind ammeters
xrauch inp inn gp gn outp outn bw vdd 0 saddle_rauch
xota gp_ch gn_ch outp_ch outn_ch outp_ch outn_ch vcmc ibota vdd 0 saddle_ota
xcmfb outp_ch outn_ch vocm vcmc ibcmfb vdd 0 saddle_cmfb
xbias ibota ibcmfb vdd 0 saddle_bias
cloadp outp_ch 0 2p
cloadn outn_ch 0 2p
vip inp_ch inp dc 0
vin inn_ch inn dc 0
vgp gp_ch gp dc 0
vgn gn_ch gn dc 0
vop outp_ch outp dc 0
von outn_ch outn dc 0

* injections on the channel's side of the ammeters, the n pin of each pair
* with one source for antiphase and one for phase
iip 0 inp_ch dc 0 ac 0
iin_dm 0 inn_ch dc 0 ac 0 180
iin_cm 0 inn_ch dc 0 ac 0
igp 0 gp_ch dc 0 ac 0
ign_dm 0 gn_ch dc 0 ac 0 180
ign_cm 0 gn_ch dc 0 ac 0
ion 0 outn_ch dc 0 ac 0
iop_dm 0 outp_ch dc 0 ac 0 180
iop_cm 0 outp_ch dc 0 ac 0

* The output pair is taken as outn, outp, so that each half circuit reads
* inp, gp, outn. The model bench adds one sweep for each injection.
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
.endc
.end
