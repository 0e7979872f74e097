.subckt other VA GA VIN VSS
xmn VA GA VIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=36 l=0.5
.ends other
.subckt ccpump PA1 PB1 GA GB VOUT VIN VSS
xmna VA GA VIN PWA sky130_fd_pr__nfet_g5v0d10v5 w=36 l=0.5 nf=6
xmnb VIN GB VB PWB sky130_fd_pr__nfet_g5v0d10v5 w=36 l=0.5 nf=6
xmpa VA VB VOUT NW sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=5
xmpa2 VOUT VB VA NW sky130_fd_pr__pfet_g5v0d10v5 w=125 l=0.5 nf=5
xmpb VB VA VOUT NW sky130_fd_pr__pfet_g5v0d10v5 w=250 l=0.5 nf=10
xmn5 BX GA VIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xca VA PA1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16
.ends ccpump
