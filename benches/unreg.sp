withy-pump unregulated, from VOUT at 3.01 V, below the settled level at every corner
.include ../cells/withy_pump.spice
.param iload=100u regdis=1 vin_start={vdd} tramp=1n ten=20n
.include fixture.spice
.ic v(vout)=3.01
.tran 1n 3.5u 0 0.25n
.include waves.spice
.end
