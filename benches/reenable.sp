withy-pump re-enabled at no load after a long disable
* the run starts from the state that a long disable from a regulated rail leaves: the divider has
* drawn VOUT down to 2.72 V, which takes about 40 us at no load, and GA, BY and BZA still hold the
* charge of the parked phases. The operating point is taken with those nodes held, so NW and every
* other node start from the level that leakage settles them to, and EN rises after 1 us. At fast_cold
* NW settles within the 40 us (1.99 V here, 2.05 V after 40 us); at the slow corners it leaks far more
* slowly, so there the start stands for a longer disable.
.include ../cells/withy_pump.spice
.param iload=0 regdis=0 vin_start={vdd} tramp=1n ten=1u
.include fixture.spice
.ic v(vout)=2.72 v(xdut.ga)=3.04 v(xdut.xcore.by)=2.58 v(xdut.xcore.bza)=3.45
.tran 1n 3u 0 0.25n
.include waves.spice
.end
