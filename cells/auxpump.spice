* auxiliary cross-coupled pump, gate drive for the main nmos switches
.subckt auxpump PA2 PB2 GA GB VIN VSS

* cross-coupled pair, bodies on VSS
* a p-well at VIN forward-biases against GA and GB while VIN ramps up, since
* the plates start at 0 V. On VSS the body effect costs about 0.4 V of
* threshold, so 18 um keeps the 3.6 pF recharge near 4 ns at ss, 125 C.
xmn3 GA GB VIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=18 l=0.5 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
xmn4 GB GA VIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=18 l=0.5 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74

* flying capacitors, top plate first
* 3.6 pf against about 0.12 pF of gate and wiring keeps GA and GB within 4% of 2*VIN
xcc1 GA PA2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
xcc2 GB PB2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2
.ends auxpump
