withy-pump regulated, from VOUT at 3.0 V
.include ../cells/withy_pump.spice
.param iload=100u regdis=0 vin_start={vdd} tramp=1n ten=20n
.include fixture.spice
.ic v(vout)=3.0
.tran 1n 7u 0 0.25n
.include waves.spice
.end
