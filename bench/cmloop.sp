saddle-sense common-mode loop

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

* channel blocks
xrauch inp inn vgp vgn outp outn bw vdd 0 saddle_rauch
xota vgp vgn outp outn outp outn vcmc_ota ibota vdd 0 saddle_ota
xcmfb outp outn vocm vcmc_cmfb ibcmfb vdd 0 saddle_cmfb
xbias ibota ibcmfb vdd 0 saddle_bias

* ADC sampling load
cloadp outp 0 2p
cloadn outn 0 2p

* routes between the blocks, from the extraction of the drawn top
.include $ROOT/bench/wire_loads.spice
cwiregp vgp 0 {wire_vgp}
cwiregn vgn 0 {wire_vgn}
cwireop outp 0 {wire_outp}
cwireon outn 0 {wire_outn}
cwirecm vcmc_cmfb 0 {wire_vcmc}

* probes at vcmc
vprobe vcmc_ota vcmc_cmfb dc 0 ac 1
iinj 0 vcmc_ota dc 0 ac 0

.control
save vcmc_ota vprobe#branch
set wr_singlescale
set wr_vecnames

* sweep with and without the ADC load
foreach load 2p 0p
  alter cloadp = $load
  alter cloadn = $load

  * inject voltage
  alter @vprobe[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 100 1k 20g
  let v1 = v(vcmc_ota)
  let i1 = vprobe#branch
  set voltage_plot = $curplot

  * inject current
  alter @vprobe[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 100 1k 20g
  let v2 = v(vcmc_ota)
  let i2 = vprobe#branch
  let v1 = {$voltage_plot}.v1
  let i1 = {$voltage_plot}.i1
  wrdata cmloop_{$load}.dat v1 i1 v2 i2
end
.endc

.end
