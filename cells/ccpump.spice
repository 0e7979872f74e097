* cross-coupled doubler with transfer blocking, after "CMOS charge pump with
* transfer blocking technique for no reversion loss and relaxed clock timing
* restriction" (Kim, Jun and Kong, IEEE TCAS-II, 2009)
.subckt ccpump PA1 PB1 A1 B1 GA GB SGA SGB NW VOUT VIN VSS

* recharge switches, gated from the auxiliary pump
* 36 um gives about 175 ohm at ss, 125 C with 1.62 V of drive (budget 300 ohm)
xmna VA GA VIN PWA sky130_fd_pr__nfet_g5v0d10v5 w=36 l=0.5 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
xmnb VB GB VIN PWB sky130_fd_pr__nfet_g5v0d10v5 w=36 l=0.5 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32

* transfer switches, each gated by the other plate
* the gate falls only to VIN, so the drive at the end of a transfer is VOUT - VIN
* 250 um gives 190 ohm at ss, 125 C and 690 ohm at ss, -40 C with 1.28 V of drive
xmpa VA VB VOUT NW sky130_fd_pr__pfet_g5v0d10v5 w=250 l=0.5 nf=10 ad=36.25 as=43.5 pd=252.9 ps=303.5
xmpb VB VA VOUT NW sky130_fd_pr__pfet_g5v0d10v5 w=250 l=0.5 nf=10 ad=36.25 as=43.5 pd=252.9 ps=303.5

* start-up switches
* while VOUT is below VIN + |Vtp| the main pmos stop each transfer near VA = VIN + |Vtp|. These are
* driven from 0 V while their plate is up, so a transfer runs down to VOUT, and held at NW once
* released. 24 um brings t90 to under 3 us at ss, -40 C and fits under the main pmos.
xmsa VA SGA VOUT NW sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xmsb VB SGB VOUT NW sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* flying capacitors, top plate first
* 16 units of 30 um x 30 um give 29.1 pF (25.9 pF at the low cap corner)
xca VA PA1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16
xcb VB PB1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16

* p-well switches
* each main p-well follows the lower of VIN and its own plate. The plate-side
* switch is gated from a local bootstrap that is high exactly while the bottom
* plate is low. Gating it from the other plate shorts the plate to VIN through
* both switches while both plates are high, and lifts the well above VIN.
* the plate-side switch is 4 um so the well follows a plate edge of 0.15 ns
* within about 50 ps (the well is about 50 fF)
xmwa_in PWA VA VIN PWA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwa_plate PWA BZA VA PWA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmwb_in PWB VB VIN PWB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwb_plate PWB BZB VB PWB sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* well-switch bootstrap, VIN to 2*VIN while the bottom plate is low
* a nor of the plate's driver input and the plate itself: the driver input
* leads the plate, so the switch is off before the plate rises, and the strong
* series pfets turn it on as soon as the plate starts to fall
xpna1 npa_mid A1 VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpna2 NPA1 PA1 npa_mid VIN sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnna1 NPA1 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnna2 NPA1 PA1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpnb1 npb_mid B1 VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpnb2 NPB1 PB1 npb_mid VIN sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnnb1 NPB1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnnb2 NPB1 PB1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcza BZA NPA1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xczb BZB NPB1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xmza BZA BX VIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmzb BZB BY VIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bulk doubler for the pmos wells
* a small doubler of its own on PA1 and PB1 holds NW at 2*VIN with no path to
* VOUT. A well that followed VOUT would sit below a boosted plate at every
* restart and forward-bias the plate junction.
* the nmos are gated from GA and GB, so they never conduct while both plates are high
* 1 pF caps against a 0.3 pF hold bring NW to 2*VIN within a few cycles of the first boost
xmn5 BX GA VIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn6 BY GB VIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp5 NW BY BX NW sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp6 NW BX BY NW sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcx BX PA1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcy BY PB1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* well hold capacitor, bottom plate on VSS
xcw NW VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends ccpump
