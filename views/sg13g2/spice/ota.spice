* ota: Ota, from designs/ota_sg13g2.toml, written by python -m ducat views --kit sg13g2; do not edit
.subckt ota INP INN OUT VBIAS VDD VSS
Xtail_sink tail OUT VBIAS VSS VSS ota_tail_sink
Xpair mirror first INN INP tail VSS ota_pair
Xload first mirror VDD VDD ota_load
Xdriver OUT first VDD VDD ota_driver
Xrz comp first VSS ota_rz
Xcc comp OUT ota_cc
.ends ota

* ota_tail_sink: InterdigitatedMirror, from designs/ota_sg13g2.toml, written by python -m ducat views --kit sg13g2; do not edit
.subckt ota_tail_sink D0 D1 G S B
XM0 S S S B sg13_hv_nmos w=2u l=4u
XM1 D1 G S B sg13_hv_nmos w=2u l=4u
XM2 D1 G S B sg13_hv_nmos w=2u l=4u
XM3 D1 G S B sg13_hv_nmos w=2u l=4u
XM4 D1 G S B sg13_hv_nmos w=2u l=4u
XM5 D0 G S B sg13_hv_nmos w=2u l=4u
XM6 D0 G S B sg13_hv_nmos w=2u l=4u
XM7 D1 G S B sg13_hv_nmos w=2u l=4u
XM8 D1 G S B sg13_hv_nmos w=2u l=4u
XM9 D1 G S B sg13_hv_nmos w=2u l=4u
XM10 D1 G S B sg13_hv_nmos w=2u l=4u
XM11 S S S B sg13_hv_nmos w=2u l=4u
XM12 S S S B sg13_hv_nmos w=2u l=4u
XM13 D1 G S B sg13_hv_nmos w=2u l=4u
XM14 D1 G S B sg13_hv_nmos w=2u l=4u
XM15 D0 G S B sg13_hv_nmos w=2u l=4u
XM16 D0 G S B sg13_hv_nmos w=2u l=4u
XM17 D1 G S B sg13_hv_nmos w=2u l=4u
XM18 D1 G S B sg13_hv_nmos w=2u l=4u
XM19 D1 G S B sg13_hv_nmos w=2u l=4u
XM20 D1 G S B sg13_hv_nmos w=2u l=4u
XM21 D1 G S B sg13_hv_nmos w=2u l=4u
XM22 D1 G S B sg13_hv_nmos w=2u l=4u
XM23 S S S B sg13_hv_nmos w=2u l=4u
XM24 S S S B sg13_hv_nmos w=2u l=4u
XM25 D1 G S B sg13_hv_nmos w=2u l=4u
XM26 D1 G S B sg13_hv_nmos w=2u l=4u
XM27 D0 G S B sg13_hv_nmos w=2u l=4u
XM28 D0 G S B sg13_hv_nmos w=2u l=4u
XM29 D0 G S B sg13_hv_nmos w=2u l=4u
XM30 D0 G S B sg13_hv_nmos w=2u l=4u
XM31 D1 G S B sg13_hv_nmos w=2u l=4u
XM32 D1 G S B sg13_hv_nmos w=2u l=4u
XM33 D1 G S B sg13_hv_nmos w=2u l=4u
XM34 D1 G S B sg13_hv_nmos w=2u l=4u
XM35 S S S B sg13_hv_nmos w=2u l=4u
XM36 S S S B sg13_hv_nmos w=2u l=4u
XM37 D1 G S B sg13_hv_nmos w=2u l=4u
XM38 D1 G S B sg13_hv_nmos w=2u l=4u
XM39 D1 G S B sg13_hv_nmos w=2u l=4u
XM40 D1 G S B sg13_hv_nmos w=2u l=4u
XM41 S S S B sg13_hv_nmos w=2u l=4u
XM42 S S S B sg13_hv_nmos w=2u l=4u
XM43 D0 G S B sg13_hv_nmos w=2u l=4u
XM44 D0 G S B sg13_hv_nmos w=2u l=4u
XM45 D1 G S B sg13_hv_nmos w=2u l=4u
XM46 D1 G S B sg13_hv_nmos w=2u l=4u
XM47 S S S B sg13_hv_nmos w=2u l=4u
XM48 S S S B sg13_hv_nmos w=2u l=4u
XM49 D1 G S B sg13_hv_nmos w=2u l=4u
XM50 D1 G S B sg13_hv_nmos w=2u l=4u
XM51 D1 G S B sg13_hv_nmos w=2u l=4u
XM52 D1 G S B sg13_hv_nmos w=2u l=4u
XM53 D1 G S B sg13_hv_nmos w=2u l=4u
XM54 D1 G S B sg13_hv_nmos w=2u l=4u
XM55 D0 G S B sg13_hv_nmos w=2u l=4u
XM56 D0 G S B sg13_hv_nmos w=2u l=4u
XM57 D1 G S B sg13_hv_nmos w=2u l=4u
XM58 D1 G S B sg13_hv_nmos w=2u l=4u
XM59 S S S B sg13_hv_nmos w=2u l=4u
XM60 S S S B sg13_hv_nmos w=2u l=4u
XM61 D1 G S B sg13_hv_nmos w=2u l=4u
XM62 D1 G S B sg13_hv_nmos w=2u l=4u
XM63 D1 G S B sg13_hv_nmos w=2u l=4u
XM64 D1 G S B sg13_hv_nmos w=2u l=4u
XM65 D0 G S B sg13_hv_nmos w=2u l=4u
XM66 D0 G S B sg13_hv_nmos w=2u l=4u
XM67 D1 G S B sg13_hv_nmos w=2u l=4u
XM68 D1 G S B sg13_hv_nmos w=2u l=4u
XM69 D1 G S B sg13_hv_nmos w=2u l=4u
XM70 D1 G S B sg13_hv_nmos w=2u l=4u
XM71 S S S B sg13_hv_nmos w=2u l=4u
.ends ota_tail_sink

* ota_pair: GuardRing, from designs/ota_sg13g2.toml, written by python -m ducat views --kit sg13g2; do not edit
.subckt ota_pair DA DB GA GB S B
Xcore DA DB GA GB S B ota_pair_core
.ends ota_pair

* ota_pair_core: CommonCentroidPair, from designs/ota_sg13g2.toml, written by python -m ducat views --kit sg13g2; do not edit
.subckt ota_pair_core DA DB GA GB S B
XM0 S S S B sg13_hv_nmos w=6.25u l=2u
XM1 DA GA S B sg13_hv_nmos w=6.25u l=2u
XM2 DA GA S B sg13_hv_nmos w=6.25u l=2u
XM3 DB GB S B sg13_hv_nmos w=6.25u l=2u
XM4 DB GB S B sg13_hv_nmos w=6.25u l=2u
XM5 DB GB S B sg13_hv_nmos w=6.25u l=2u
XM6 DB GB S B sg13_hv_nmos w=6.25u l=2u
XM7 DA GA S B sg13_hv_nmos w=6.25u l=2u
XM8 DA GA S B sg13_hv_nmos w=6.25u l=2u
XM9 DA GA S B sg13_hv_nmos w=6.25u l=2u
XM10 DA GA S B sg13_hv_nmos w=6.25u l=2u
XM11 DB GB S B sg13_hv_nmos w=6.25u l=2u
XM12 DB GB S B sg13_hv_nmos w=6.25u l=2u
XM13 DB GB S B sg13_hv_nmos w=6.25u l=2u
XM14 DB GB S B sg13_hv_nmos w=6.25u l=2u
XM15 DA GA S B sg13_hv_nmos w=6.25u l=2u
XM16 DA GA S B sg13_hv_nmos w=6.25u l=2u
XM17 S S S B sg13_hv_nmos w=6.25u l=2u
XM18 S S S B sg13_hv_nmos w=6.25u l=2u
XM19 DB GB S B sg13_hv_nmos w=6.25u l=2u
XM20 DB GB S B sg13_hv_nmos w=6.25u l=2u
XM21 DA GA S B sg13_hv_nmos w=6.25u l=2u
XM22 DA GA S B sg13_hv_nmos w=6.25u l=2u
XM23 DA GA S B sg13_hv_nmos w=6.25u l=2u
XM24 DA GA S B sg13_hv_nmos w=6.25u l=2u
XM25 DB GB S B sg13_hv_nmos w=6.25u l=2u
XM26 DB GB S B sg13_hv_nmos w=6.25u l=2u
XM27 DB GB S B sg13_hv_nmos w=6.25u l=2u
XM28 DB GB S B sg13_hv_nmos w=6.25u l=2u
XM29 DA GA S B sg13_hv_nmos w=6.25u l=2u
XM30 DA GA S B sg13_hv_nmos w=6.25u l=2u
XM31 DA GA S B sg13_hv_nmos w=6.25u l=2u
XM32 DA GA S B sg13_hv_nmos w=6.25u l=2u
XM33 DB GB S B sg13_hv_nmos w=6.25u l=2u
XM34 DB GB S B sg13_hv_nmos w=6.25u l=2u
XM35 S S S B sg13_hv_nmos w=6.25u l=2u
.ends ota_pair_core

* ota_load: InterdigitatedMirror, from designs/ota_sg13g2.toml, written by python -m ducat views --kit sg13g2; do not edit
.subckt ota_load D1 G S B
XM0 S S S B sg13_hv_pmos w=2u l=4u
XM1 G G S B sg13_hv_pmos w=2u l=4u
XM2 G G S B sg13_hv_pmos w=2u l=4u
XM3 D1 G S B sg13_hv_pmos w=2u l=4u
XM4 D1 G S B sg13_hv_pmos w=2u l=4u
XM5 S S S B sg13_hv_pmos w=2u l=4u
XM6 S S S B sg13_hv_pmos w=2u l=4u
XM7 G G S B sg13_hv_pmos w=2u l=4u
XM8 G G S B sg13_hv_pmos w=2u l=4u
XM9 D1 G S B sg13_hv_pmos w=2u l=4u
XM10 D1 G S B sg13_hv_pmos w=2u l=4u
XM11 S S S B sg13_hv_pmos w=2u l=4u
XM12 S S S B sg13_hv_pmos w=2u l=4u
XM13 D1 G S B sg13_hv_pmos w=2u l=4u
XM14 D1 G S B sg13_hv_pmos w=2u l=4u
XM15 G G S B sg13_hv_pmos w=2u l=4u
XM16 G G S B sg13_hv_pmos w=2u l=4u
XM17 S S S B sg13_hv_pmos w=2u l=4u
XM18 S S S B sg13_hv_pmos w=2u l=4u
XM19 D1 G S B sg13_hv_pmos w=2u l=4u
XM20 D1 G S B sg13_hv_pmos w=2u l=4u
XM21 G G S B sg13_hv_pmos w=2u l=4u
XM22 G G S B sg13_hv_pmos w=2u l=4u
XM23 S S S B sg13_hv_pmos w=2u l=4u
.ends ota_load

* ota_driver: InterdigitatedMirror, from designs/ota_sg13g2.toml, written by python -m ducat views --kit sg13g2; do not edit
.subckt ota_driver D0 G S B
XM0 S S S B sg13_hv_pmos w=10u l=1u
XM1 D0 G S B sg13_hv_pmos w=10u l=1u
XM2 D0 G S B sg13_hv_pmos w=10u l=1u
XM3 D0 G S B sg13_hv_pmos w=10u l=1u
XM4 D0 G S B sg13_hv_pmos w=10u l=1u
XM5 D0 G S B sg13_hv_pmos w=10u l=1u
XM6 D0 G S B sg13_hv_pmos w=10u l=1u
XM7 D0 G S B sg13_hv_pmos w=10u l=1u
XM8 D0 G S B sg13_hv_pmos w=10u l=1u
XM9 D0 G S B sg13_hv_pmos w=10u l=1u
XM10 D0 G S B sg13_hv_pmos w=10u l=1u
XM11 D0 G S B sg13_hv_pmos w=10u l=1u
XM12 D0 G S B sg13_hv_pmos w=10u l=1u
XM13 D0 G S B sg13_hv_pmos w=10u l=1u
XM14 D0 G S B sg13_hv_pmos w=10u l=1u
XM15 D0 G S B sg13_hv_pmos w=10u l=1u
XM16 D0 G S B sg13_hv_pmos w=10u l=1u
XM17 S S S B sg13_hv_pmos w=10u l=1u
XM18 S S S B sg13_hv_pmos w=10u l=1u
XM19 D0 G S B sg13_hv_pmos w=10u l=1u
XM20 D0 G S B sg13_hv_pmos w=10u l=1u
XM21 D0 G S B sg13_hv_pmos w=10u l=1u
XM22 D0 G S B sg13_hv_pmos w=10u l=1u
XM23 D0 G S B sg13_hv_pmos w=10u l=1u
XM24 D0 G S B sg13_hv_pmos w=10u l=1u
XM25 D0 G S B sg13_hv_pmos w=10u l=1u
XM26 D0 G S B sg13_hv_pmos w=10u l=1u
XM27 S S S B sg13_hv_pmos w=10u l=1u
XM28 S S S B sg13_hv_pmos w=10u l=1u
XM29 D0 G S B sg13_hv_pmos w=10u l=1u
XM30 D0 G S B sg13_hv_pmos w=10u l=1u
XM31 D0 G S B sg13_hv_pmos w=10u l=1u
XM32 D0 G S B sg13_hv_pmos w=10u l=1u
XM33 D0 G S B sg13_hv_pmos w=10u l=1u
XM34 D0 G S B sg13_hv_pmos w=10u l=1u
XM35 S S S B sg13_hv_pmos w=10u l=1u
.ends ota_driver

* ota_rz: PolyResistor, from designs/ota_sg13g2.toml, written by python -m ducat views --kit sg13g2; do not edit
.subckt ota_rz A B SUB
XR0 A B SUB rppd w=1u l=15.3u
XR1 SUB SUB SUB rppd w=1u l=15.3u
XR2 SUB SUB SUB rppd w=1u l=15.3u
.ends ota_rz

* ota_cc: MimCapArray, from designs/ota_sg13g2.toml, written by python -m ducat views --kit sg13g2; do not edit
.subckt ota_cc TOP BOT
XC0 TOP BOT cap_cmim w=21.33u l=21.33u
XC1 TOP BOT cap_cmim w=21.33u l=21.33u
XC2 TOP BOT cap_cmim w=21.33u l=21.33u
XC3 TOP BOT cap_cmim w=21.33u l=21.33u
XC4 TOP BOT cap_cmim w=21.33u l=21.33u
XC5 TOP BOT cap_cmim w=21.33u l=21.33u
XC6 TOP BOT cap_cmim w=21.33u l=21.33u
XC7 TOP BOT cap_cmim w=21.33u l=21.33u
XC8 TOP BOT cap_cmim w=21.33u l=21.33u
XC9 TOP BOT cap_cmim w=21.33u l=21.33u
XC10 TOP BOT cap_cmim w=21.33u l=21.33u
XC11 TOP BOT cap_cmim w=21.33u l=21.33u
XC12 TOP BOT cap_cmim w=21.33u l=21.33u
XC13 TOP BOT cap_cmim w=21.33u l=21.33u
XC14 TOP BOT cap_cmim w=21.33u l=21.33u
XC15 TOP BOT cap_cmim w=21.33u l=21.33u
.ends ota_cc
