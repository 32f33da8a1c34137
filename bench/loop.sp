saddle-sense differential loop

* supply and common-mode reference
.param vocm_ref=0.9
vvdd vdd 0 {vdd}

* bandwidth select, static, 0 for the wide mode
.param bw=0
vbw bwdrive 0 {bw * vdd}
rbw bwdrive bw 1k
vvocm vocm_src 0 {vocm_ref}
rvocm vocm_src vocm 1k

* mirror model at each input, with no signal
.include $ROOT/bench/mirror.spice
.param icm=0
vdrive drive 0 dc 0
xmirror drive inp inn 0 saddle_mirror

* channel blocks
xrauch inp inn gp_net gn_net outp outn bw vdd 0 saddle_rauch
xota gp_ota gn_ota outp outn outp outn vcmc ibota vdd 0 saddle_ota
xcmfb outp outn vocm vcmc ibcmfb vdd 0 saddle_cmfb
xbias ibota ibcmfb vdd 0 saddle_bias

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

* capacitance added at the outputs and the summing nodes, none by default,
* for the drawn-capacitance budget
.param c_out_added=0
.param c_gate_added=0
caddop outp 0 {c_out_added}
caddon outn 0 {c_out_added}
caddgp gp_net 0 {c_gate_added}
caddgn gn_net 0 {c_gate_added}

* probes at the OTA inputs
* The n-side sources run at 180 degrees, so only the differential loop is
* driven and the common-mode loop stays closed. Both carry no DC.
vprobep gp_ota gp_net dc 0 ac 1
vproben gn_ota gn_net dc 0 ac 1 180
iinjp 0 gp_ota dc 0 ac 0
iinjn 0 gn_ota dc 0 ac 0 180

.control
save gp_ota gn_ota vprobep#branch vproben#branch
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
  let v1 = (v(gp_ota) - v(gn_ota)) / 2
  let i1 = (vprobep#branch - vproben#branch) / 2
  set voltage_plot = $curplot

  * inject current
  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iinjp[acmag] = 1
  alter @iinjn[acmag] = 1
  ac dec 100 1k 20g
  let v2 = (v(gp_ota) - v(gn_ota)) / 2
  let i2 = (vprobep#branch - vproben#branch) / 2
  let v1 = {$voltage_plot}.v1
  let i1 = {$voltage_plot}.i1
  wrdata loop_{$load}.dat v1 i1 v2 i2
end
.endc

.end
