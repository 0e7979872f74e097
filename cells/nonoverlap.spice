.subckt nonoverlap CLKG PA1 PA2 PB1 PB2 A1 A2 B1 B2 VIN VSS

* clock inverter
xpc clkg_b CLKG VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4 times the nfet for a 0.9 V threshold
xnc clkg_b CLKG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two gate pairs

* feedback from the driver outputs
* the drivers alone leave only 0.3 ns of dead time at tt, so every sensed edge also passes a delay stage
xdelay_pa1 PA1 pa1_fb pa1_fb_b VIN VSS delay
xdelay_pa2 PA2 pa2_fb pa2_fb_b VIN VSS delay
xdelay_pb1 PB1 pb1_fb pb1_fb_b VIN VSS delay
xdelay_pb2 PB2 pb2_fb pb2_fb_b VIN VSS delay

* A1 and B1 form the outer NAND latch, cross-coupled through PB1 and PA1, and A2 and B2 are nested
* inside it. Each NAND drives an inverter because the drivers do not invert.

* A2 = not CLKG and not PA1
xp1 a2_b clkg_b VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one pfet pulls up alone, as in the inverter
xp2 a2_b pa1_fb_b VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp1
xn1 a2_b pa1_fb_b a2_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the minimum, late input at the output
xn2 a2_stack clkg_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xn1
xp3 A2 a2_b VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4 times the nfet
xn3 A2 a2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the driver input is 2 fF

* A1 = not PA2 and not (not CLKG and PB1)
xp4 a1_cross clkg_b VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp1
xp5 a1_cross pb1_fb VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp1
xn4 a1_cross pb1_fb a1_cross_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xn1
xn5 a1_cross_stack clkg_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xn1
xp6 a1_b a1_cross VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp1
xp7 a1_b pa2_fb_b VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp1
xn6 a1_b pa2_fb_b a1_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xn1
xn7 a1_stack a1_cross VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xn1
xp8 A1 a1_b VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp3
xn8 A1 a1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xn3

* B1 = not PB2 and not (CLKG and PA1)
xp9 b1_cross CLKG VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp1
xp10 b1_cross pa1_fb VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp1
xn9 b1_cross pa1_fb b1_cross_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xn1
xn10 b1_cross_stack CLKG VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xn1
xp11 b1_b b1_cross VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp1
xp12 b1_b pb2_fb_b VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp1
xn11 b1_b pb2_fb_b b1_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xn1
xn12 b1_stack b1_cross VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xn1
xp13 B1 b1_b VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp3
xn13 B1 b1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xn3

* B2 = CLKG and not PB1
xp14 b2_b CLKG VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp1
xp15 b2_b pb1_fb_b VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp1
xn14 b2_b pb1_fb_b b2_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xn1
xn15 b2_stack CLKG VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xn1
xp16 B2 b2_b VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp3
xn16 B2 b2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xn3

* wiring
cclkg_b clkg_b VSS 2f
cpa1_fb pa1_fb VSS 2f
cpa1_fb_b pa1_fb_b VSS 2f
cpa2_fb_b pa2_fb_b VSS 2f
cpb1_fb pb1_fb VSS 2f
cpb1_fb_b pb1_fb_b VSS 2f
cpb2_fb_b pb2_fb_b VSS 2f
ca2_b a2_b VSS 1f
ca1_cross a1_cross VSS 1f
ca1_b a1_b VSS 1f
cb1_cross b1_cross VSS 1f
cb1_b b1_b VSS 1f
cb2_b b2_b VSS 1f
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
