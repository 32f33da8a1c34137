* saddle-sense network elements

* Each element is driven at one end, from vocm, with its other pins grounded,
* so the real part of the current at 1 kHz gives its conductance and the
* imaginary part at 1 MHz (the last point) the capacitance at the driven end.
* Pins on hold or vdd go to the supply instead, which leaves every switch off
* as in the wide mode.
.control
ac dec 1 1k 1meg
.endc
.end
