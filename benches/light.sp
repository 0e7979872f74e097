withy-pump regulated at light load, from 0 V
.include ../cells/withy_pump.spice
.param iload=10u regdis=0 vin_start=0 tramp=100n ten=300n
.include fixture.spice
.tran 1n 12u 0 0.25n uic
.include waves.spice
.end
