* wire-load case: top of two leaves
* The amplifier's sense inputs join the outputs at the top, as the OTA's do.
.subckt wire_loads_top inp inn outp outn vdd vss
xnet inp inn vgp vgn outp outn vss wire_loads_net
xamp vgp vgn outp outn outp outn vcmc vdd vss wire_loads_amp
.ends wire_loads_top
