* phase driver, non-inverting, four stages tapered by about 4
.subckt driver IN OUT VIN VSS

* first stage, sized to the generator's gate load
xp1 n1 IN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 n1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* taper 3.4
xp2 n2 n1 VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* split gate drive of the output stage
* the pfet gate rises fast and the nfet gate slowly, so the output falls in about 0.3 ns at ff
* (0.15 ns with one gate node), with no crowbar current at that edge. A floating plate then falls slowly enough
* for its p-well switch to follow.
xp3p n3p n2 VIN VIN sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=10.58 ps=21.16
xn3p n3p n2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xp3n n3n n2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the slow edge; l=0.5 stretched the dead time to 3.9 ns at ss
xn3n n3n n2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage carries the plate current, so it is sized for 100 ohm at ss, 125 C, 1.62 V
* (nfet 1.2 kohm.um, pfet 4.2 kohm.um there): 16 um and 48 um give 76 and 88 ohm
xp4 OUT n3p VIN VIN sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xn4 OUT n3n VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* output wiring to the plate
cwire OUT VSS 20f
.ends driver
