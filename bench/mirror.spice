* sense-FET mirror model

* The drive node is read as amperes (1 V = 1 A of differential current),
* so an AC magnitude of 1 gives vod/iid in ohms.
.subckt saddle_mirror drive outp outn vss
gp vss outp drive vss 0.5
gn outn vss drive vss 0.5
icmp vss outp dc {icm}
icmn vss outn dc {icm}
rp outp vss 200k
rn outn vss 200k
cp outp vss 2p
cn outn vss 2p
.ends saddle_mirror
