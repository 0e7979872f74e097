withy-pump start-up, every node at 0 V, then an EN edge
.include ../cells/withy_pump.spice
.param iload=100u regdis=0 vin_start=0 tramp=100n ten=300n
.include fixture.spice
.tran 1n 8u 0 0.25n uic
.include waves.spice
.end
