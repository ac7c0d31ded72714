* bias_master: BiasMaster, from designs/ota_sg13g2.toml, written by python -m ducat views --kit sg13g2; do not edit
.subckt bias_master VBIAS VSS
Xmirror VBIAS VSS VSS bias_master_mirror
.ends bias_master

* bias_master_mirror: InterdigitatedMirror, from designs/ota_sg13g2.toml, written by python -m ducat views --kit sg13g2; do not edit
.subckt bias_master_mirror G S B
XM0 S S S B sg13_hv_nmos w=2u l=4u
XM1 G G S B sg13_hv_nmos w=2u l=4u
XM2 G G S B sg13_hv_nmos w=2u l=4u
XM3 G G S B sg13_hv_nmos w=2u l=4u
XM4 G G S B sg13_hv_nmos w=2u l=4u
XM5 G G S B sg13_hv_nmos w=2u l=4u
XM6 G G S B sg13_hv_nmos w=2u l=4u
XM7 S S S B sg13_hv_nmos w=2u l=4u
XM8 S S S B sg13_hv_nmos w=2u l=4u
XM9 G G S B sg13_hv_nmos w=2u l=4u
XM10 G G S B sg13_hv_nmos w=2u l=4u
XM11 S S S B sg13_hv_nmos w=2u l=4u
XM12 S S S B sg13_hv_nmos w=2u l=4u
XM13 G G S B sg13_hv_nmos w=2u l=4u
XM14 G G S B sg13_hv_nmos w=2u l=4u
XM15 S S S B sg13_hv_nmos w=2u l=4u
.ends bias_master_mirror
