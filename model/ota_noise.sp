* saddle-sense OTA input noise

vvdd vdd 0 {vdd}
vvocm vocm 0 {vocm_ref}
vsignal signal 0 dc 0 ac 1
xservo signal outp outn vocm vdd 0 ota_servo rsource={rsource} csource={csource}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
noise v(outp,outn) vsignal dec 20 1k 500meg
setplot noise1
wrdata ota_noise.dat inoise_spectrum
.endc
.end
