* Ccm groups, known answer
.subckt prindel_int1 vrefp vrefn yp yn vss
X1 tpa bpa sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76
X2 tpb bpb sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76
X3 tna bna sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76
X4 tnb bnb sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76
X5 xp yp sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76
Cw0 tpa bpa 4e-15
Cw1 bpb tpb 3e-15
Cw2 tna bna 3.5f
Cw3 tnb bnb 2e-15
Cw4 bpa xp 0.25e-15
Cw5 bpa xn 0.125e-15
Cw6 bnb tsp 0.5e-15
Cw7 bpa vss 10e-15
Cw8 tpa vss 5e-15
Cw9 bpa bpb 1e-15
Cw10 tpa tpb 7e-15
.ends prindel_int1
