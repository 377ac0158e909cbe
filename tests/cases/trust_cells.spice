* ==============================================================================
* trust_cells.spice: one kit flip-flop of each kind, for test_trust
* ==============================================================================
.subckt balsa_logic VDDD VSS clk
X1 ck1 d1 rb VSS VSS VDDD VDDD q1 sky130_fd_sc_hd__dfrtp_1
X2 ckn d2 rb VSS VSS VDDD VDDD q2 sky130_fd_sc_hd__dfrtn_1
X3 ck1 d3 sb VSS VSS VDDD VDDD q3 sky130_fd_sc_hd__dfstp_1
X4 q1 VSS VSS VDDD VDDD n9 sky130_fd_sc_hd__buf_4
.ends balsa_logic
