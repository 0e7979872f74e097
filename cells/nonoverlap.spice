.subckt nonoverlap CLKG PA1 PA2 PB1 PB2 A1 A2 B1 B2 VIN VSS

* clock inverter
xpc clkg_b CLKG VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4 times the nfet for a 0.9 V threshold
xnc clkg_b CLKG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two gate pairs

* feedback delay
* the drivers alone leave only 0.3 ns of dead time at tt, too little at ff, so every sensed edge is held
* back by another 0.4 ns at tt. The long-channel first stage sets both the delay and the sensing threshold
* (0.75 V at tt), so the gates behind it see clean edges.
xpd0 pa1_ramp PA1 VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide against the long nfet to balance rise and fall
xnd0 pa1_ramp PA1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay, 0.3 to 0.9 ns over corners
xcn0 VSS pa1_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate capacitor for the upper half of the swing
xcp0 VIN pa1_ramp VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate capacitor for the lower half of the swing
xpf0 pa1_fb pa1_ramp VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same ratio as the clock inverter, feeds A2 and B1
xnf0 pa1_fb pa1_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

xpd1 pa2_ramp PA2 VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide against the long nfet to balance rise and fall
xnd1 pa2_ramp PA2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay, 0.3 to 0.9 ns over corners
xcn1 VSS pa2_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate capacitor for the upper half of the swing
xcp1 VIN pa2_ramp VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate capacitor for the lower half of the swing
xpf1 pa2_fb pa2_ramp VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same ratio as the clock inverter, feeds A1
xnf1 pa2_fb pa2_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

xpd2 pb1_ramp PB1 VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide against the long nfet to balance rise and fall
xnd2 pb1_ramp PB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay, 0.3 to 0.9 ns over corners
xcn2 VSS pb1_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate capacitor for the upper half of the swing
xcp2 VIN pb1_ramp VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate capacitor for the lower half of the swing
xpf2 pb1_fb pb1_ramp VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same ratio as the clock inverter, feeds A1 and B2
xnf2 pb1_fb pb1_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

xpd3 pb2_ramp PB2 VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide against the long nfet to balance rise and fall
xnd3 pb2_ramp PB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay, 0.3 to 0.9 ns over corners
xcn3 VSS pb2_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate capacitor for the upper half of the swing
xcp3 VIN pb2_ramp VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate capacitor for the lower half of the swing
xpf3 pb2_fb pb2_ramp VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same ratio as the clock inverter, feeds B1
xnf3 pb2_fb pb2_ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* A2 = nor(CLKG, PA1)
xp1 a2_pstack CLKG VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair at twice the inverter pfet
xp2 A2 pa1_fb a2_pstack VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair at twice the inverter pfet
xn1 A2 CLKG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the driver input is 2 fF
xn2 A2 pa1_fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the driver input is 2 fF

* A1 = not(PA2 or (not CLKG and PB1))
xp3 a1_pstack pa2_fb VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always in series with one of the pair below
xp4 A1 clkg_b a1_pstack VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xp3
xp5 A1 pb1_fb a1_pstack VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xp3
xn3 A1 pa2_fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xn4 A1 clkg_b a1_nstack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice xn3
xn5 a1_nstack pb1_fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice xn3

* B1 = not(PB2 or (CLKG and PA1))
xp6 b1_pstack pb2_fb VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always in series with one of the pair below
xp7 B1 CLKG b1_pstack VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xp6
xp8 B1 pa1_fb b1_pstack VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xp6
xn6 B1 pb2_fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xn7 B1 CLKG b1_nstack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice xn6
xn8 b1_nstack pa1_fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice xn6

* B2 = nor(not CLKG, PB1)
xp9 b2_pstack clkg_b VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair at twice the inverter pfet
xp10 B2 pb1_fb b2_pstack VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair at twice the inverter pfet
xn9 B2 clkg_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the driver input is 2 fF
xn10 B2 pb1_fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the driver input is 2 fF

* wiring
cclkg_b clkg_b VSS 2f
cpa1_ramp pa1_ramp VSS 1f
cpa1_fb pa1_fb VSS 2f
cpa2_ramp pa2_ramp VSS 1f
cpa2_fb pa2_fb VSS 2f
cpb1_ramp pb1_ramp VSS 1f
cpb1_fb pb1_fb VSS 2f
cpb2_ramp pb2_ramp VSS 1f
cpb2_fb pb2_fb VSS 2f
ca1 A1 VSS 3f
ca2 A2 VSS 3f
cb1 B1 VSS 3f
cb2 B2 VSS 3f

* return from the driver outputs
cpa1 PA1 VSS 5f
cpa2 PA2 VSS 5f
cpb1 PB1 VSS 5f
cpb2 PB2 VSS 5f
.ends nonoverlap
