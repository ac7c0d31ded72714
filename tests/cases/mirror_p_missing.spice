* mirror_p_missing.spice : mirror_n alone, mirror_p left out
* ============================================================================

* 2:3:9 in units of two fingers, one dummy at each end
.subckt mirror_n D1 D2 G S B
XS0    S  S S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XG0    G  G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XG1    G  G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XG2    G  G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XG3    G  G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XD1_0  D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XD1_1  D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XD1_2  D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XD1_3  D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XD1_4  D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XD1_5  D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XD2_0  D2 G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XD2_1  D2 G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XD2_2  D2 G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XD2_3  D2 G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XD2_4  D2 G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XD2_5  D2 G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XD2_6  D2 G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XD2_7  D2 G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XD2_8  D2 G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XD2_9  D2 G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XD2_10 D2 G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XD2_11 D2 G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XD2_12 D2 G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XD2_13 D2 G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XD2_14 D2 G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XD2_15 D2 G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XD2_16 D2 G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XD2_17 D2 G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
XS1    S  S S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
.ends mirror_n
