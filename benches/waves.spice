* vectors for the measurements, named as measure/ reads them
.control
save v(vin) v(vout) v(clk) v(en) v(skip) v(bias) i(vsupply) i(vclock) i(vbias_sense) i(vload_sense)
save v(xdut.clkg) v(xdut.ga) v(xdut.gb) v(xdut.pa1) v(xdut.pb1)
save v(xdut.xcore.va) v(xdut.xcore.vb) v(xdut.xcore.pwa) v(xdut.xcore.pwb) v(xdut.nw)
save v(xdut.xcore.bx) v(xdut.xcore.by) v(xdut.xcore.bza) v(xdut.xcore.bzb)
run
set wr_singlescale
set wr_vecnames
set numdgt=9
let vin = v(vin)
let vout = v(vout)
let clk = v(clk)
let en = v(en)
let skip = v(skip)
let vbias = v(bias)
let iin = -i(vsupply)
let iclk = -i(vclock)
let ibias = i(vbias_sense)
let isink = i(vload_sense)
let clkg = v(xdut.clkg)
let ga = v(xdut.ga)
let gb = v(xdut.gb)
let pa1 = v(xdut.pa1)
let pb1 = v(xdut.pb1)
let va = v(xdut.xcore.va)
let vb = v(xdut.xcore.vb)
let pwa = v(xdut.xcore.pwa)
let pwb = v(xdut.xcore.pwb)
let nw = v(xdut.nw)
let bx = v(xdut.xcore.bx)
let by = v(xdut.xcore.by)
let bza = v(xdut.xcore.bza)
let bzb = v(xdut.xcore.bzb)
wrdata waves.txt vin vout clk en skip vbias iin iclk ibias isink clkg ga gb pa1 pb1 va vb pwa pwb nw bx by bza bzb
.endc
