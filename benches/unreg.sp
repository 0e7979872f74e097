withy-pump unregulated, from VOUT at 2.9 V
.include ../cells/withy_pump.spice
.param iload=100u regdis=1 vin_start={vdd} tramp=1n ten=20n
.include fixture.spice
.ic v(vout)=2.9
.tran 1n 7u 0 0.25n
.include waves.spice
.end
