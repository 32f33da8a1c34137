probe polarity check on a known loop

* inverting transconductor into its load
gamp out 0 in 0 10m
rout out 0 10k
cout out 0 1p

* feedback resistor and loaded input
rfb out net 20k
rin in 0 100k
cin in 0 1p

* probes with the bench polarity
vprobe in net dc 0 ac 1
iinj 0 in dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 10g
let v1 = v(in)
let i1 = vprobe#branch
set voltage_plot = $curplot
alter @vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1k 10g
let v2 = v(in)
let i2 = vprobe#branch
let v1 = {$voltage_plot}.v1
let i1 = {$voltage_plot}.i1
wrdata probe_loop.dat v1 i1 v2 i2
.endc

.end
