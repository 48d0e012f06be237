[design]
name = "dtc8"
kit = "ihp-sg13g2"

[switch]
devices = 4
width_um = 250.0          # per device, all fingers
fingers = 10
length_um = 0.45
coupling_ff = [220.0, 135.0, 85.0, 50.0]   # M1 (terminal T) to M4, graded
strap_share = 1.0         # Metal2 over each whole strip, as drawn before the straps were a choice
strap_um = 0.29
body_taps = 1

[cell]
weight = 32               # weight of the cell that is built, in LSB
unit_cap_ff = 400.0       # each of its two C_U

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
