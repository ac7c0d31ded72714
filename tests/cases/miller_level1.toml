# miller_level1.toml : square-law Miller OTA, Rz = 0
#
# The first cut of ducat.sizing.first_cut.size for CL 10 pF, GB 5 MHz,
# SR 10 V/us, 2.5 V, L 0.5 um, 60 deg, ICMR 1.25 V to 2.0 V, K'n 110 uA/V^2,
# K'p 50 uA/V^2, VT 0.7 V with no spread, rounded.  W6/W4 = 2 I7/I5 = 16, so VSG6 = VSG3
# and the systematic offset is zero.  Lambda is 0.02 1/V so that the level-1
# gds, lambda ID / (1 + lambda VDS), stays within 3 % of lambda ID.  VCM lies
# 0.25 V above the ICMR floor to keep M5 saturated.

[square_law]
kn       = 110e-6
kp       = 50e-6
vtn      = 0.7
vtp      = 0.7
lambda_n = 0.02
lambda_p = 0.02

[supply]
vdd = 2.5
vss = 0
vcm = 1.5

[load]
cl = 10e-12

[compensation]
cc = 2.2e-12
rz = 0

[currents]
itail = 22e-6
isink = 176e-6

[devices]
pair   = [1.0, 0.5]
load   = [0.9, 0.5]
tail   = [3.75, 0.5]
driver = [14.4, 0.5]
sink   = [30.0, 0.5]
