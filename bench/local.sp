saddle-sense local loops

* supply and common-mode reference
vvdd vdd 0 {vdd}

* bandwidth select, static, 0 for the wide mode
.param bw=0
vbw bwdrive 0 {bw * vdd}
rbw bwdrive bw 1k
vvocm vocm_src 0 0.9
rvocm vocm_src vocm 1k

* mirror model at each input, with no signal
.include $ROOT/bench/mirror.spice
.param icm=0
vdrive drive 0 dc 0
xmirror drive inp inn 0 saddle_mirror

* channel blocks, with the LFB inputs apart from the outputs
xrauch inp inn gp_net gn_net outp outn bw vdd 0 saddle_rauch
xota gp_ota gn_ota outp outn sensep sensen vcmc ibota vdd 0 saddle_ota
xcmfb outp outn vocm vcmc ibcmfb vdd 0 saddle_cmfb
xbias ibota ibcmfb vdd 0 saddle_bias

* main loop open for AC at the OTA inputs
* The inductors keep the DC operating point and the capacitors hold the
* gates at AC ground, so the Rauch network still loads the outputs.
lopenp gp_net gp_ota 1k
lopenn gn_net gn_ota 1k
cholp gp_ota 0 1
choln gn_ota 0 1

* ADC sampling load
cloadp outp 0 2p
cloadn outn 0 2p

* routes between the blocks, from the extraction of the drawn top
.include $ROOT/bench/wire_loads.spice
cwiregp gp_net 0 {wire_vgp}
cwiregn gn_net 0 {wire_vgn}
cwireop outp 0 {wire_outp}
cwireon outn 0 {wire_outn}
cwirecm vcmc 0 {wire_vcmc}

* probes at the LFB inputs, differential
vprobep sensep outp dc 0 ac 1
vproben sensen outn dc 0 ac 1 180
iinjp 0 sensep dc 0 ac 0
iinjn 0 sensen dc 0 ac 0 180

.control
save sensep sensen vprobep#branch vproben#branch
set wr_singlescale
set wr_vecnames

* sweep with and without the ADC load
foreach load 2p 0p
  alter cloadp = $load
  alter cloadn = $load

  * inject voltage
  alter @vprobep[acmag] = 1
  alter @vproben[acmag] = 1
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
  ac dec 100 1k 20g
  let v1 = (v(sensep) - v(sensen)) / 2
  let i1 = (vprobep#branch - vproben#branch) / 2
  set voltage_plot = $curplot

  * inject current
  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iinjp[acmag] = 1
  alter @iinjn[acmag] = 1
  ac dec 100 1k 20g
  let v2 = (v(sensep) - v(sensen)) / 2
  let i2 = (vprobep#branch - vproben#branch) / 2
  let v1 = {$voltage_plot}.v1
  let i1 = {$voltage_plot}.i1
  wrdata local_{$load}.dat v1 i1 v2 i2
end
.endc

.end
