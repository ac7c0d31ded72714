# miller_level1_rz.toml : square-law Miller OTA, zero in the left half-plane
#
# The design of miller_level1.toml with Rz = 1.7 kOhm (1.21 / gm6), which
# puts the zero near -245 MHz.  That design is the first cut of
# ducat.sizing.first_cut.size for CL 10 pF, GB 5 MHz, SR 10 V/us, 2.5 V,
# L 0.5 um, 60 deg, ICMR 1.25 V to 2.0 V, K'n 110 uA/V^2, K'p 50 uA/V^2,
# VT 0.7 V with no spread, rounded, with VSG6 = VSG3.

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
rz = 1700

[currents]
itail = 22e-6
isink = 176e-6

[devices]
pair   = [1.0, 0.5]
load   = [0.9, 0.5]
tail   = [3.75, 0.5]
driver = [14.4, 0.5]
sink   = [30.0, 0.5]
