* bias_master: BiasMaster, from designs/ota_sky130.toml, written by python -m ducat views --kit sky130; do not edit
.subckt bias_master VBIAS VSS
Xmirror VBIAS VSS VSS bias_master_mirror
.ends bias_master

* bias_master_mirror: InterdigitatedMirror, from designs/ota_sky130.toml, written by python -m ducat views --kit sky130; do not edit
.subckt bias_master_mirror G S B
XM0 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM1 G G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM2 G G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM3 G G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM4 G G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM5 G G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM6 G G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM7 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM8 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM9 G G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM10 G G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM11 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM12 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM13 G G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM14 G G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM15 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
.ends bias_master_mirror
