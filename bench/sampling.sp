* saddle-sense with the ADC load switched at 50 MS/s
.include $ROOT/spice/saddle_sense.spice
.include $ROOT/bench/mirror.spice

.param icm=0

* drive at full scale, so each connection moves 0.25 V a side of charge
vdrive drive 0 dc 50u
xmirror drive inp inn 0 saddle_mirror
xdut inp inn outp outn vocm bw vdd 0 saddle_sense
vocmref vocmref 0 0.9
rvocm vocmref vocm 1k
vdd vdd 0 {vdd}

* bandwidth select, static, 0 for the wide mode
.param bw=0
vbw bwdrive 0 {bw * vdd}
rbw bwdrive bw 1k

* sampling clock: track while high, 0.2 ns edges, switching from 1 us
vclk clk 0 pulse(0 1 1u 0.2n 0.2n 9.8n 20n)
.model track sw vt=0.5 vh=0 ron=50 roff=1g
.model reset sw vt=-0.5 vh=0 ron=50 roff=1g

* ADC sampling capacitors, reset to the ADC's own 0.9 V in hold
vadc adcref 0 0.9
strackp outp sampp clk 0 track
strackn outn sampn clk 0 track
sresetp sampp adcref 0 clk reset
sresetn sampn adcref 0 clk reset
csampp sampp 0 2p
csampn sampn 0 2p

.save v(outp) v(outn) v(clk)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
* Tighten Newton and the truncation error, because at the default reltol
* Newton alone moves track_err_mv by up to 0.15 mV.
option reltol=1e-6 trtol=1
* Let the steps grow to 5 ns while nothing switches. The clock's own
* breakpoints restart them at every edge.
tran 0.02n 1.6u 0.95u 5n
wrdata sampling.dat v(outp) v(outn) v(clk)
.endc
.end
