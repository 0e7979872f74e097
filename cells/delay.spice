.subckt delay IN OUT OUTB VIN VSS

* slow sensing stage
* the long channel and the two gate capacitors hold each sensed edge back by about 0.4 ns at tt, and
* they set the sensing threshold (0.75 V at tt), so the stages behind see clean edges
xpramp ramp IN VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=0.7 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide against the long nfet to balance rise and fall
xnramp ramp IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the delay
xcapn VSS ramp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate capacitor for the upper half of the swing
xcapp VIN ramp VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate capacitor for the lower half of the swing

* both polarities
xpout OUT ramp VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4 times the nfet for a 0.9 V threshold
xnout OUT ramp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate pair and the inverter below
xpoutb OUTB OUT VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpout
xnoutb OUTB OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate pair

* wiring
cramp ramp VSS 1f
cout OUT VSS 1f
.ends delay
