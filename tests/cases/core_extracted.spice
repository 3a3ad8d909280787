* extracted-style core with its integrating nodes, for the model fit tests
.subckt boslf_core in inn4 v4 vbp vdd vss
X1 x1_drive in x1_src1 x1_src1 sky130_fd_pr__pfet_01v8 w=5 l=0.5
X2 v1 vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X3 v2 vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X4 v3 vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X5 v4 vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
.ends boslf_core
