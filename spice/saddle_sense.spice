* saddle-sense channel
.subckt saddle_sense inp inn outp outn vocm bw vdd vss
xrauch inp inn vgp vgn outp outn bw vdd vss saddle_rauch
xota vgp vgn outp outn outp outn vcmc ibota vdd vss saddle_ota
xcmfb outp outn vocm vcmc ibcmfb vdd vss saddle_cmfb
xbias ibota ibcmfb vdd vss saddle_bias
.ends saddle_sense
