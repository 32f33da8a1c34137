* saddle-sense OTA alone with an offset servo

.subckt ota_servo signal outp outn vocm vdd vss rsource=1m csource=0
xota gp gn outp outn outp outn vcmc ibota vdd vss saddle_ota
xcmfb outp outn vocm vcmc ibcmfb vdd vss saddle_cmfb
xbias ibota ibcmfb vdd vss saddle_bias
cloadp outp vss 2p
cloadn outn vss 2p

* gates at the channel's input common mode, plus half the signal and the servo each
vgcm gcm vss {vg_cm}
egp1 sp gpx signal vss 0.5
egp2 gpx gcm servo vss 0.5
egn1 sn gnx signal vss -0.5
egn2 gnx gcm servo vss -0.5

* noiseless source impedance in each gate line, for the OTA's input noise current
rsp sp gp {rsource} noisy=0
rsn sn gn {rsource} noisy=0
csp sp gp {csource}
csn sn gn {csource}

* The servo closes a unity DC loop and opens it above a fraction of a hertz,
* with no resistor, so that it adds no noise. It settles at minus the input
* offset.
eservo servo_in vss outn outp 1
lservo servo_in servo 1meg
cservo servo vss 1
.ends ota_servo
