ccpump unregulated at 100 uA, phases from four drivers and gate drive from auxpump
.include ../cells/driver.spice

* supply
vsupply supply 0 {vdd}
rsupply supply vin 0.5

* four phases with 1 ns edges and 4 ns steps, in the order A2 falls, A1 rises, B1 falls, B2 rises
va2 a2_source 0 pulse({vdd} 0 0 1n 1n 61n 100n)
ra2 a2_source a2 100
va1 a1_source 0 pulse(0 {vdd} 4n 1n 1n 53n 100n)
ra1 a1_source a1 100
vb1 b1_source 0 pulse({vdd} 0 8n 1n 1n 45n 100n)
rb1 b1_source b1 100
vb2 b2_source 0 pulse(0 {vdd} 12n 1n 1n 37n 100n)
rb2 b2_source b2 100

xdriver_a1 a1 pa1 vin 0 driver
xdriver_a2 a2 pa2 vin 0 driver
xdriver_b1 b1 pb1 vin 0 driver
xdriver_b2 b2 pb2 vin 0 driver
xaux pa2 pb2 ga gb vin 0 auxpump
* start-up switches held off at NW, as after release
xdut pa1 pb1 a1 b1 ga gb nw nw nw vout vin 0 ccpump

* load: 500 pF and a sink that falls to zero at 0 V
cload vout 0 500p
bsink vout 0 i=100u*(1-exp(-max(v(vout),0)/50m))

.ic v(vout)={2*vdd-0.3}
.tran 0.1n 3u 0 0.25n

.meas tran vout_min min v(vout) from=2.8u to=3u
.meas tran vout_avg avg v(vout) from=2.8u to=3u
.end
