* withy-pump top level
.subckt withy_pump VIN VSS VOUT CLK EN REGDIS VREF IBIAS SKIP

* skip control and phases
xcontrol CLK EN REGDIS CMP CLKG SKIP VIN VSS skipctl
xphases CLKG PA1 PA2 PB1 PB2 A1 A2 B1 B2 VIN VSS nonoverlap
xdrive_a1 A1 PA1 VIN VSS driver
xdrive_a2 A2 PA2 VIN VSS driver
xdrive_b1 B1 PB1 VIN VSS driver
xdrive_b2 B2 PB2 VIN VSS driver

* power stage and its start-up drive
xaux PA2 PB2 GA GB VIN VSS auxpump
xcore PA1 PB1 A1 B1 GA GB SGA SGB NW VOUT VIN VSS ccpump
xstart A1 B1 PA1 PB1 EN CMP VOUT NW SGA SGB VIN VSS startup

* regulation loop
xdivider VOUT VFB VSS divider
xcompare VFB VREF IBIAS CMP VIN VSS comparator
.ends withy_pump
