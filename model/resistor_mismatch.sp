* saddle-sense feedback resistor mismatch

* Each chain is a copy of one feedback resistor, driven at 1 V.
.control
op
.endc
.end
