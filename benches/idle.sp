withy-pump regulated with no load, from just below the trip level
* EN rises at 400 ns, once VIN, the comparator's bias and the well holds have settled. The pump
* runs from EN to the first trip, and the window opens at the first restart after it.
.include ../cells/withy_pump.spice
.param iload=0 regdis=0 vin_start={vdd} tramp=1n ten=400n
.include fixture.spice
.ic v(vout)=2.99
.tran 1n 27u 0 0.25n
.include waves.spice
.end
