* skip-mode clock gate for the pump's phase generator
.subckt skipctl CLK EN REGDIS CMP CLKG SKIP VIN VSS

* run request
xgo REGDIS CMP VSS VSS VIN VIN go sky130_fd_sc_hd__or2b_1

* reset release
* EN is synchronized so that the posedge flops leave reset just after a falling CLK edge and
* the negedge flops just after a rising one, which keeps recovery and removal away from every active edge
xena CLK VIN EN VSS VSS VIN VIN enable sky130_fd_sc_hd__dfrtp_1
xrsp CLK enable EN VSS VSS VIN VIN reset_pos_b sky130_fd_sc_hd__dfrtn_1
xrsn CLK reset_pos_b EN VSS VSS VIN VIN reset_neg_b sky130_fd_sc_hd__dfrtp_1

* clock toggle pair
xdqp qp go VSS VSS VIN VIN dqp sky130_fd_sc_hd__xor2_1
xqp CLK dqp reset_pos_b VSS VSS VIN VIN qp sky130_fd_sc_hd__dfrtp_1
xdqn qn go VSS VSS VIN VIN dqn sky130_fd_sc_hd__xor2_1
xqn CLK dqn reset_neg_b VSS VSS VIN VIN qn sky130_fd_sc_hd__dfrtn_1

* skip state pair
xdsp go sn VSS VSS VIN VIN dsp sky130_fd_sc_hd__xnor2_1
xsp CLK dsp reset_pos_b VSS VSS VIN VIN sp sky130_fd_sc_hd__dfrtp_1
xdsn go sp VSS VSS VIN VIN dsn sky130_fd_sc_hd__xnor2_1
xsn CLK dsn reset_neg_b VSS VSS VIN VIN sn sky130_fd_sc_hd__dfrtn_1

* outputs
* both are gated by EN itself because the two flops of a pair do not clear at the same instant,
* and their XOR would otherwise pulse when EN falls
xphase qp qn VSS VSS VIN VIN phase sky130_fd_sc_hd__xor2_1
xclkg phase EN VSS VSS VIN VIN CLKG sky130_fd_sc_hd__and2_4
xskipx sp sn VSS VSS VIN VIN skip_state sky130_fd_sc_hd__xor2_1
xskip skip_state EN VSS VSS VIN VIN SKIP sky130_fd_sc_hd__and2_1

.ends skipctl
