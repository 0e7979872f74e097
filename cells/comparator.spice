* skip-mode comparator, CMP high while VFB > VREF
.subckt comparator VFB VREF IBIAS CMP VIN VSS

* bias diode, two 1 uA units
xbias1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias line to the tail and the sink
cwire_bias IBIAS VSS 3f

* tail, two units for 2 uA
xtail1 tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2 tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* l=1 for matching, two fingers share the drain to keep the output node light
xin_fb mirror VFB tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xin_ref stage1 VREF tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* mirror load
* lvt holds the pair drains up at 1.62 V, and the narrowest lvt width keeps stage1 fast.
* l=1 sets the output resistance, because shorter loads trip off balance at ff, 125 C.
xload_diode mirror mirror VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_out stage1 mirror VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gain stage, copy of the load against half the tail current
xgain_p stage2 stage1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgain_n stage2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverter, minimum size so stage2 stays light, still about 1 ns into 10 fF
xout_p CMP stage2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_n CMP stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends comparator
