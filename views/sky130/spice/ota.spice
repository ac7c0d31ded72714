* ota: Ota, from designs/ota_sky130.toml, written by python -m ducat views --kit sky130; do not edit
.subckt ota INP INN OUT VBIAS VDD VSS
Xtail_sink tail OUT VBIAS VSS VSS ota_tail_sink
Xpair mirror first INN INP tail VSS ota_pair
Xload first mirror VDD VDD ota_load
Xdriver OUT first VDD VDD ota_driver
Xrz comp first VSS ota_rz
Xcc comp OUT ota_cc
.ends ota

* ota_tail_sink: InterdigitatedMirror, from designs/ota_sky130.toml, written by python -m ducat views --kit sky130; do not edit
.subckt ota_tail_sink D0 D1 G S B
XM0 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM1 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM2 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM3 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM4 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM5 D0 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM6 D0 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM7 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM8 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM9 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM10 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM11 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM12 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM13 D0 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM14 D0 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM15 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM16 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM17 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM18 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM19 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM20 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM21 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM22 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM23 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM24 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM25 D0 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM26 D0 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM27 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM28 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM29 D0 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM30 D0 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM31 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM32 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM33 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM34 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM35 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM36 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM37 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM38 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM39 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM40 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM41 D0 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM42 D0 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM43 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM44 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM45 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM46 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM47 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM48 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM49 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM50 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM51 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM52 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM53 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM54 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM55 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM56 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM57 D0 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM58 D0 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM59 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM60 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM61 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM62 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM63 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM64 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM65 D0 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM66 D0 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM67 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM68 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM69 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM70 D1 G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM71 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
.ends ota_tail_sink

* ota_pair: GuardRing, from designs/ota_sky130.toml, written by python -m ducat views --kit sky130; do not edit
.subckt ota_pair DA DB GA GB S B
Xcore DA DB GA GB S B ota_pair_core
.ends ota_pair

* ota_pair_core: CommonCentroidPair, from designs/ota_sky130.toml, written by python -m ducat views --kit sky130; do not edit
.subckt ota_pair_core DA DB GA GB S B
XM0 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=2
XM1 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=2
XM2 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=2
XM3 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=2
XM4 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=2
XM5 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=2
XM6 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=2
XM7 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=2
XM8 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=2
XM9 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=2
XM10 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=2
XM11 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=2
XM12 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=2
XM13 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=2
XM14 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=2
XM15 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=2
XM16 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=2
XM17 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=2
XM18 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=2
XM19 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=2
.ends ota_pair_core

* ota_load: InterdigitatedMirror, from designs/ota_sky130.toml, written by python -m ducat views --kit sky130; do not edit
.subckt ota_load D1 G S B
XM0 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XM1 G G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XM2 G G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XM3 D1 G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XM4 D1 G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XM5 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XM6 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XM7 G G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XM8 G G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XM9 D1 G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XM10 D1 G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XM11 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XM12 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XM13 D1 G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XM14 D1 G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XM15 G G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XM16 G G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XM17 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XM18 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XM19 D1 G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XM20 D1 G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XM21 G G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XM22 G G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
XM23 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
.ends ota_load

* ota_driver: InterdigitatedMirror, from designs/ota_sky130.toml, written by python -m ducat views --kit sky130; do not edit
.subckt ota_driver D0 G S B
XM0 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM1 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM2 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM3 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM4 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM5 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM6 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM7 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM8 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM9 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM10 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM11 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM12 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM13 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM14 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM15 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM16 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM17 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM18 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM19 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM20 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM21 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM22 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM23 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM24 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM25 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM26 D0 G S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
XM27 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1
.ends ota_driver

* ota_rz: PolyResistor, from designs/ota_sky130.toml, written by python -m ducat views --kit sky130; do not edit
.subckt ota_rz A B SUB
XR0 A B SUB sky130_fd_pr__res_xhigh_po_2p85 l=5.55
XR1 SUB SUB SUB sky130_fd_pr__res_xhigh_po_2p85 l=5.55
XR2 SUB SUB SUB sky130_fd_pr__res_xhigh_po_2p85 l=5.55
.ends ota_rz

* ota_cc: MimCapArray, from designs/ota_sky130.toml, written by python -m ducat views --kit sky130; do not edit
.subckt ota_cc TOP BOT
XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
XC5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
XC6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
XC7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
XC8 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
XC9 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
XC10 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
XC11 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9
.ends ota_cc
