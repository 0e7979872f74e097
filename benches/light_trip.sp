withy-pump regulated at light load, from just below the trip level
.include ../cells/withy_pump.spice
.param iload=10u regdis=0 vin_start={vdd} tramp=1n ten=20n
.include fixture.spice
.ic v(vout)=2.97
.tran 1n 11.5u 0 0.25n
.include waves.spice
.end
