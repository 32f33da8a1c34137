* saddle-sense feedback resistor mismatch at the network's ports

* Each copy of the network has both inputs at 1 V and both outputs at
* ground. The taps then carry no current, R_1 ends on an open gate and the
* switches are off, so each input's current is its R_F's alone.
vhigh high 0 {vdd}
vdrive drive 0 dc 1
.control
op
.endc
.end
