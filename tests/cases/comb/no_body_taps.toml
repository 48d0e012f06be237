[design]
name = "dtc8"
kit = "ihp-sg13g2"

[switch]
devices = 4
width_um = 192.3          # per device, all fingers
fingers = 10
length_um = 0.45
coupling_ff = [169.2, 103.8, 65.4, 38.5]   # M1 (terminal T) to M4, graded
strap_share = 0.5         # each strip under a Metal2 strap over the half next to its own bar
strap_um = 0.7            # strap width, so that the two nets' straps never run side by side

[cell]
weight = 32               # weight of the cell that is built, in LSB
unit_cap_ff = 320.0       # each of its two C_U

[resistors]
width_um = 0.5
gate = { kind = "rhigh", kohm = 100.0 }
body = { kind = "rhigh", kohm = 100.0 }
source_drain = { kind = "rhigh", kohm = 100.0 }
ring = { kind = "rhigh", kohm = 100.0 }

[bias]
vddh = 3.3
vddl = 1.2
g_on = 3.3
g_off = 1.2
sd_on = 0.0
sd_off = 2.4
