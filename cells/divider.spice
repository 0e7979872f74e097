* feedback divider, VFB = 0.4 * VOUT
.subckt divider VOUT VFB VSS

* five equal units of 0.35 um x 200 um, 200 kohm each
* the narrow unit keeps the ratio error near 0.4% at 3 sigma and the parasitic
* at about 7.5 fF a unit
xtop1 VOUT n1 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xtop2 n1 n2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xtop3 n2 VFB VSS sky130_fd_pr__res_high_po w=0.35 l=200
xbottom1 VFB n3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xbottom2 n3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200

* tap capacitor against the comparator's kickback, about 1 pF
xctap VFB VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* compensation across the top three units
* two thirds of the tap's 1.02 pF (MIM, unit halves, comparator gate, wiring),
* so R_top * C_top = R_bottom * C_tap and the tap follows a step at once.
* Bottom plate on VOUT, where its substrate load does no harm.
xctop VFB VOUT sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3

* estimated wire load on the tap
ctap_wire VFB VSS 10f
.ends divider
