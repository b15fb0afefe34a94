* idac8 reference, trim pins from the parameter trim, and output loads
.include reference.inc
.include trim_pins.inc
.include loads.inc
