withy-pump power stage unregulated at one load, for the model's parameters
* the phase generator, the four drivers, auxpump and ccpump as in withy_pump, with CLKG from the clock
.param core_load=20u vout_start=3.1

* supply
vsupply supply 0 {vdd}
rsupply supply vin 0.5

* CLKG as skipctl gives it with regulation disabled
vclock clock_source 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
rclock clock_source clkg 100

xphases clkg pa1 pa2 pb1 pb2 a1 a2 b1 b2 vin 0 nonoverlap
xdrive_a1 a1 pa1 vin 0 driver
xdrive_a2 a2 pa2 vin 0 driver
xdrive_b1 b1 pb1 vin 0 driver
xdrive_b2 b2 pb2 vin 0 driver
xaux pa2 pb2 ga gb vin 0 auxpump

* start-up switches held at NW, as after their release
xcore pa1 pb1 a1 b1 ga gb nw nw nw vout vin 0 ccpump

* load: 500 pF and a sink that falls to zero at 0 V
cload vout 0 500p
vload_sense vout load 0
bsink load 0 i={core_load}*(1-exp(-max(v(load),0)/50m))

.ic v(vout)={vout_start}
.tran 1n 2u 0 0.25n

.control
save v(vin) v(vout) v(clkg) v(pa1) v(pb1) v(ga) v(gb) v(xcore.va) v(xcore.vb) i(vsupply) i(vload_sense)
save i(v.xcore.vprobe_mna) i(v.xcore.vprobe_mnb) i(v.xcore.vprobe_mpa) i(v.xcore.vprobe_mpb)
run
set wr_singlescale
set wr_vecnames
set numdgt=9
let vin = v(vin)
let vout = v(vout)
let clkg = v(clkg)
let pa1 = v(pa1)
let pb1 = v(pb1)
let ga = v(ga)
let gb = v(gb)
let va = v(xcore.va)
let vb = v(xcore.vb)
let iin = -i(vsupply)
let isink = i(vload_sense)
let imna = i(v.xcore.vprobe_mna)
let imnb = i(v.xcore.vprobe_mnb)
let impa = i(v.xcore.vprobe_mpa)
let impb = i(v.xcore.vprobe_mpb)
wrdata core.txt vin vout clkg pa1 pb1 ga gb va vb iin isink imna imnb impa impb
.endc
.end
