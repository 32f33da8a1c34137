* saddle-sense OTA offset, one mismatch sample

vvdd vdd 0 {vdd}
vvocm vocm 0 {vocm_ref}
xsample 0 outp outn vocm vdd 0 ota_servo

.control
op
let offset = -v(xsample.servo) / 1m
echo "vos_mv = $&offset"
.endc
.end
