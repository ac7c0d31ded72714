* mirror_p: InterdigitatedMirror, written by python -m ducat views --kit sky130; do not edit
.subckt mirror_p D1 G S B
XM0 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM1 G G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM2 G G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM3 D1 G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM4 D1 G S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XM5 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
.ends mirror_p
