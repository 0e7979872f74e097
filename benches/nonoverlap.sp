nonoverlap testbench, four drivers on the power stage's loads

.include ../cells/delay.spice
.include ../cells/nonoverlap.spice
.include ../cells/driver.spice

* supplies and clock
vin vin 0 {vdd}
vlogic vlogic vin 0
vtop top 0 3
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
rclk clksrc clkg 1k

xdut clkg pa1 pa2 pb1 pb2 a1 a2 b1 b2 vlogic 0 nonoverlap
xda1 a1 pa1 vin 0 driver
xda2 a2 pa2 vin 0 driver
xdb1 b1 pb1 vin 0 driver
xdb2 b2 pb2 vin 0 driver

* flying capacitors, top plates held by the main switches
cpa1 pa1 0 0.4p
cfa pa1 fa 30p
rfa fa top 400
cpb1 pb1 0 0.4p
cfb pb1 fb 30p
rfb fb top 400

* auxiliary switch gates
cpa2 pa2 0 0.05p
cga pa2 ga 3p
rga ga vin 2k
cpb2 pb2 0 0.05p
cgb pb2 gb 3p
rgb gb vin 2k

.tran 10p 510n

* dead times in periods 3 to 5
.meas tran dead_pa2f_pa1r_3_s trig v(pa2) val='vdd/2' td=205n fall=1 targ v(pa1) val='vdd/2' td=205n rise=1
.meas tran dead_pa1r_pb1f_3_s trig v(pa1) val='vdd/2' td=205n rise=1 targ v(pb1) val='vdd/2' td=205n fall=1
.meas tran dead_pb1f_pb2r_3_s trig v(pb1) val='vdd/2' td=205n fall=1 targ v(pb2) val='vdd/2' td=205n rise=1
.meas tran dead_pb2f_pb1r_3_s trig v(pb2) val='vdd/2' td=255n fall=1 targ v(pb1) val='vdd/2' td=255n rise=1
.meas tran dead_pb1r_pa1f_3_s trig v(pb1) val='vdd/2' td=255n rise=1 targ v(pa1) val='vdd/2' td=255n fall=1
.meas tran dead_pa1f_pa2r_3_s trig v(pa1) val='vdd/2' td=255n fall=1 targ v(pa2) val='vdd/2' td=255n rise=1
.meas tran dead_pa2f_pa1r_4_s trig v(pa2) val='vdd/2' td=305n fall=1 targ v(pa1) val='vdd/2' td=305n rise=1
.meas tran dead_pa1r_pb1f_4_s trig v(pa1) val='vdd/2' td=305n rise=1 targ v(pb1) val='vdd/2' td=305n fall=1
.meas tran dead_pb1f_pb2r_4_s trig v(pb1) val='vdd/2' td=305n fall=1 targ v(pb2) val='vdd/2' td=305n rise=1
.meas tran dead_pb2f_pb1r_4_s trig v(pb2) val='vdd/2' td=355n fall=1 targ v(pb1) val='vdd/2' td=355n rise=1
.meas tran dead_pb1r_pa1f_4_s trig v(pb1) val='vdd/2' td=355n rise=1 targ v(pa1) val='vdd/2' td=355n fall=1
.meas tran dead_pa1f_pa2r_4_s trig v(pa1) val='vdd/2' td=355n fall=1 targ v(pa2) val='vdd/2' td=355n rise=1
.meas tran dead_pa2f_pa1r_5_s trig v(pa2) val='vdd/2' td=405n fall=1 targ v(pa1) val='vdd/2' td=405n rise=1
.meas tran dead_pa1r_pb1f_5_s trig v(pa1) val='vdd/2' td=405n rise=1 targ v(pb1) val='vdd/2' td=405n fall=1
.meas tran dead_pb1f_pb2r_5_s trig v(pb1) val='vdd/2' td=405n fall=1 targ v(pb2) val='vdd/2' td=405n rise=1
.meas tran dead_pb2f_pb1r_5_s trig v(pb2) val='vdd/2' td=455n fall=1 targ v(pb1) val='vdd/2' td=455n rise=1
.meas tran dead_pb1r_pa1f_5_s trig v(pb1) val='vdd/2' td=455n rise=1 targ v(pa1) val='vdd/2' td=455n fall=1
.meas tran dead_pa1f_pa2r_5_s trig v(pa1) val='vdd/2' td=455n fall=1 targ v(pa2) val='vdd/2' td=455n rise=1

* edges in the same periods
.meas tran edge_pa1r_3_s trig v(pa1) val='0.1*vdd' td=205n rise=1 targ v(pa1) val='0.9*vdd' td=205n rise=1
.meas tran edge_pa1f_3_s trig v(pa1) val='0.9*vdd' td=205n fall=1 targ v(pa1) val='0.1*vdd' td=205n fall=1
.meas tran edge_pa2r_3_s trig v(pa2) val='0.1*vdd' td=205n rise=1 targ v(pa2) val='0.9*vdd' td=205n rise=1
.meas tran edge_pa2f_3_s trig v(pa2) val='0.9*vdd' td=205n fall=1 targ v(pa2) val='0.1*vdd' td=205n fall=1
.meas tran edge_pb1r_3_s trig v(pb1) val='0.1*vdd' td=205n rise=1 targ v(pb1) val='0.9*vdd' td=205n rise=1
.meas tran edge_pb1f_3_s trig v(pb1) val='0.9*vdd' td=205n fall=1 targ v(pb1) val='0.1*vdd' td=205n fall=1
.meas tran edge_pb2r_3_s trig v(pb2) val='0.1*vdd' td=205n rise=1 targ v(pb2) val='0.9*vdd' td=205n rise=1
.meas tran edge_pb2f_3_s trig v(pb2) val='0.9*vdd' td=205n fall=1 targ v(pb2) val='0.1*vdd' td=205n fall=1
.meas tran edge_pa1r_4_s trig v(pa1) val='0.1*vdd' td=305n rise=1 targ v(pa1) val='0.9*vdd' td=305n rise=1
.meas tran edge_pa1f_4_s trig v(pa1) val='0.9*vdd' td=305n fall=1 targ v(pa1) val='0.1*vdd' td=305n fall=1
.meas tran edge_pa2r_4_s trig v(pa2) val='0.1*vdd' td=305n rise=1 targ v(pa2) val='0.9*vdd' td=305n rise=1
.meas tran edge_pa2f_4_s trig v(pa2) val='0.9*vdd' td=305n fall=1 targ v(pa2) val='0.1*vdd' td=305n fall=1
.meas tran edge_pb1r_4_s trig v(pb1) val='0.1*vdd' td=305n rise=1 targ v(pb1) val='0.9*vdd' td=305n rise=1
.meas tran edge_pb1f_4_s trig v(pb1) val='0.9*vdd' td=305n fall=1 targ v(pb1) val='0.1*vdd' td=305n fall=1
.meas tran edge_pb2r_4_s trig v(pb2) val='0.1*vdd' td=305n rise=1 targ v(pb2) val='0.9*vdd' td=305n rise=1
.meas tran edge_pb2f_4_s trig v(pb2) val='0.9*vdd' td=305n fall=1 targ v(pb2) val='0.1*vdd' td=305n fall=1
.meas tran edge_pa1r_5_s trig v(pa1) val='0.1*vdd' td=405n rise=1 targ v(pa1) val='0.9*vdd' td=405n rise=1
.meas tran edge_pa1f_5_s trig v(pa1) val='0.9*vdd' td=405n fall=1 targ v(pa1) val='0.1*vdd' td=405n fall=1
.meas tran edge_pa2r_5_s trig v(pa2) val='0.1*vdd' td=405n rise=1 targ v(pa2) val='0.9*vdd' td=405n rise=1
.meas tran edge_pa2f_5_s trig v(pa2) val='0.9*vdd' td=405n fall=1 targ v(pa2) val='0.1*vdd' td=405n fall=1
.meas tran edge_pb1r_5_s trig v(pb1) val='0.1*vdd' td=405n rise=1 targ v(pb1) val='0.9*vdd' td=405n rise=1
.meas tran edge_pb1f_5_s trig v(pb1) val='0.9*vdd' td=405n fall=1 targ v(pb1) val='0.1*vdd' td=405n fall=1
.meas tran edge_pb2r_5_s trig v(pb2) val='0.1*vdd' td=405n rise=1 targ v(pb2) val='0.9*vdd' td=405n rise=1
.meas tran edge_pb2f_5_s trig v(pb2) val='0.9*vdd' td=405n fall=1 targ v(pb2) val='0.1*vdd' td=405n fall=1

* figures
.meas tran dead_time_min_ns param='1e9*min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(dead_pa2f_pa1r_3_s,dead_pa1r_pb1f_3_s),dead_pb1f_pb2r_3_s),dead_pb2f_pb1r_3_s),dead_pb1r_pa1f_3_s),dead_pa1f_pa2r_3_s),dead_pa2f_pa1r_4_s),dead_pa1r_pb1f_4_s),dead_pb1f_pb2r_4_s),dead_pb2f_pb1r_4_s),dead_pb1r_pa1f_4_s),dead_pa1f_pa2r_4_s),dead_pa2f_pa1r_5_s),dead_pa1r_pb1f_5_s),dead_pb1f_pb2r_5_s),dead_pb2f_pb1r_5_s),dead_pb1r_pa1f_5_s),dead_pa1f_pa2r_5_s)'
.meas tran dead_time_max_ns param='1e9*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(dead_pa2f_pa1r_3_s,dead_pa1r_pb1f_3_s),dead_pb1f_pb2r_3_s),dead_pb2f_pb1r_3_s),dead_pb1r_pa1f_3_s),dead_pa1f_pa2r_3_s),dead_pa2f_pa1r_4_s),dead_pa1r_pb1f_4_s),dead_pb1f_pb2r_4_s),dead_pb2f_pb1r_4_s),dead_pb1r_pa1f_4_s),dead_pa1f_pa2r_4_s),dead_pa2f_pa1r_5_s),dead_pa1r_pb1f_5_s),dead_pb1f_pb2r_5_s),dead_pb2f_pb1r_5_s),dead_pb1r_pa1f_5_s),dead_pa1f_pa2r_5_s)'
.meas tran edge_max_ns param='1e9*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(edge_pa1r_3_s,edge_pa1f_3_s),edge_pa2r_3_s),edge_pa2f_3_s),edge_pb1r_3_s),edge_pb1f_3_s),edge_pb2r_3_s),edge_pb2f_3_s),edge_pa1r_4_s),edge_pa1f_4_s),edge_pa2r_4_s),edge_pa2f_4_s),edge_pb1r_4_s),edge_pb1f_4_s),edge_pb2r_4_s),edge_pb2f_4_s),edge_pa1r_5_s),edge_pa1f_5_s),edge_pa2r_5_s),edge_pa2f_5_s),edge_pb1r_5_s),edge_pb1f_5_s),edge_pb2r_5_s),edge_pb2f_5_s)'
.meas tran vin_current_a avg i(vin) from=205n to=505n
.meas tran logic_current_a avg i(vlogic) from=205n to=505n
.meas tran iin_ma param='-1e3*vin_current_a'
.meas tran iin_logic_ua param='-1e6*logic_current_a'

.end
