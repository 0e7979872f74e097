* sources and load around withy_pump

* the kit's standard-cell netlists carry no junction areas and no wiring, so some inner nodes of a
* flip-flop have almost no capacitance. At the default tolerances a dfrtp_1 of skipctl lost its
* stored 1 at a falling CLK edge in one mismatch sample, and at reltol 5e-4 another dropped a CLKG
* edge at fast_cold. 1 fF from every node to ground stands in for the missing wiring and junctions;
* with it the flip-flops hold, at up to 14% in run time.
.option cshunt=1e-15

.param clk_delay=0

* supply with its source resistance
vsupply supply 0 pwl(0 {vin_start} {tramp} {vdd})
rsupply supply vin 0.5

* clock, enable, regulation disable and reference, each through a source impedance
vclock clock_source 0 pulse(0 {vdd} {10n+clk_delay} 1n 1n 49n 100n)
rclock clock_source clk 100
venable enable_source 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
renable enable_source en 1k
vregdis regdis_source 0 {regdis*vdd}
rregdis regdis_source regdis 1k
vreference reference_source 0 pwl(0 0 1n 1.2)
rreference reference_source vref 10k

* comparator bias, 2 uA with 10 Mohm beside it
ibias 0 bias_source 2u
rbias bias_source 0 10meg
vbias_sense bias_source bias 0

xdut vin 0 vout clk en regdis vref bias skip withy_pump

* load: 500 pF and a sink that falls to zero at 0 V
cload vout 0 500p
vload_sense vout load 0
bsink load 0 i={iload}*(1-exp(-max(v(load),0)/50m))
