auxpump gate drive from two drivers, GA high level against 2*VIN
.include ../cells/driver.spice

* supply and two-phase source, each through a source resistance
vsupply supply 0 {vdd}
rsupply supply vin 0.5
vphase_a phase_a_source 0 pulse(0 {vdd} 10n 1n 1n 45n 100n)
rphase_a phase_a_source a2 100
vphase_b phase_b_source 0 pulse({vdd} 0 10n 1n 1n 53n 100n)
rphase_b phase_b_source b2 100

xdriver_a a2 pa2 vin 0 driver
xdriver_b b2 pb2 vin 0 driver
xdut pa2 pb2 ga gb vin 0 auxpump

* next stage: gates of MNA and MN5 on GA, of MNB and MN6 on GB
xload_a vin ga vin vin sky130_fd_pr__nfet_g5v0d10v5 w=36 l=0.5 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
xload_a5 vin ga vin 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_b vin gb vin vin sky130_fd_pr__nfet_g5v0d10v5 w=36 l=0.5 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
xload_b5 vin gb vin 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.tran 50p 1u

* plateau of GA and GB late in their high phases of the last period
.meas tran ga_high avg v(ga) from=940n to=955n
.meas tran gb_high avg v(gb) from=990n to=1000n
.meas tran ga_high_pct param='100*ga_high/(2*vdd)'
.meas tran gb_high_pct param='100*gb_high/(2*vdd)'
.meas tran gate_high_pct param='min(ga_high_pct, gb_high_pct)'
.end
