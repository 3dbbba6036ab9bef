# ----------------------------------------------------------------------
# tests/cases/grid.toml  grid of primitive cases for sign-off
# ----------------------------------------------------------------------
# Every case is a cell of signoff/primitives.toml.

[[case]]
name    = "nmos_mirror_1x1"
kind    = "simple_mirror"
device  = "sg13_hv_nmos"
w       = 2.0
l       = 1.0
fingers = 2
ratio   = [1, 1]

[[case]]
name    = "nmos_mirror_1x4"
kind    = "simple_mirror"
device  = "sg13_hv_nmos"
w       = 2.0
l       = 1.0
fingers = 2
ratio   = [1, 4]

[[case]]
name    = "nmos_mirror_1x2x2"
kind    = "simple_mirror"
device  = "sg13_hv_nmos"
w       = 1.0
l       = 2.0
fingers = 1
ratio   = [1, 2, 2]
dummies = 2

[[case]]
name    = "pmos_mirror_1x1"
kind    = "simple_mirror"
device  = "sg13_hv_pmos"
w       = 3.0
l       = 1.0
fingers = 2
ratio   = [1, 1]

[[case]]
name    = "pmos_mirror_1x2"
kind    = "simple_mirror"
device  = "sg13_hv_pmos"
w       = 2.0
l       = 0.8
fingers = 2
ratio   = [1, 2]

[[case]]
name    = "nmos_pair_w4_l1"
kind    = "diff_pair"
device  = "sg13_hv_nmos"
w       = 4.0
l       = 1.0
fingers = 2
ratio   = [1, 1]

[[case]]
name    = "nmos_pair_w1p5_l0p45"
kind    = "diff_pair"
device  = "sg13_hv_nmos"
w       = 1.5
l       = 0.45
fingers = 1
ratio   = [1, 1]

[[case]]
name    = "nmos_pair_w2_l2_interdigitated"
kind    = "diff_pair"
device  = "sg13_hv_nmos"
w       = 2.0
l       = 2.0
fingers = 4
ratio   = [1, 1]
pattern = "interdigitated"

[[case]]
name    = "pmos_pair_w3_l1"
kind    = "diff_pair"
device  = "sg13_hv_pmos"
w       = 3.0
l       = 1.0
fingers = 2
ratio   = [1, 1]

[[case]]
name    = "nmos_cascode_1x2"
kind    = "cascode_mirror"
device  = "sg13_hv_nmos"
w       = 2.0
l       = 1.0
fingers = 2
ratio   = [1, 2]

[[case]]
name    = "pmos_cascode_1x1"
kind    = "cascode_mirror"
device  = "sg13_hv_pmos"
w       = 3.0
l       = 1.0
fingers = 2
ratio   = [1, 1]

# Core pair of the bias: M1 of W/L 40/2 and M2 four times wider, one row
# with separate sources. M1 takes the centre slot.
[[case]]
name    = "nmos_core_pair_1x4"
kind    = "unit_array"
device  = "sg13_hv_nmos"
w       = 5.0
l       = 2.0
fingers = 4
ratio   = [1, 4]

[[case]]
name    = "nmos_single"
kind    = "unit_array"
device  = "sg13_hv_nmos"
w       = 2.0
l       = 0.5
fingers = 2
ratio   = [1]
dummies = 0

[[case]]
name    = "pmos_single"
kind    = "unit_array"
device  = "sg13_hv_pmos"
w       = 2.0
l       = 0.5
fingers = 2
ratio   = [1]
dummies = 0

[[case]]
name    = "nmos_mirror_1x1_ring"
kind    = "simple_mirror"
device  = "sg13_hv_nmos"
w       = 2.0
l       = 1.0
fingers = 2
ratio   = [1, 1]
ring    = true

[[case]]
name    = "pmos_pair_w3_l1_ring"
kind    = "diff_pair"
device  = "sg13_hv_pmos"
w       = 3.0
l       = 1.0
fingers = 2
ratio   = [1, 1]
ring    = true

# Standalone rings: w and l are the opening.
[[case]]
name    = "nmos_guard_ring"
kind    = "guard_ring"
device  = "sg13_hv_nmos"
w       = 5.0
l       = 3.0

[[case]]
name    = "pmos_guard_ring"
kind    = "guard_ring"
device  = "sg13_hv_pmos"
w       = 5.0
l       = 3.0

# rppd units are one straight body each, joined in series from aK to bK.
[[case]]
name    = "rppd_array_1x1"
kind    = "unit_array"
device  = "rppd"
w       = 1.0
l       = 2.0
ratio   = [1, 1]

[[case]]
name    = "rppd_array_1x4"
kind    = "unit_array"
device  = "rppd"
w       = 1.0
l       = 4.0
ratio   = [1, 4]

[[case]]
name    = "rppd_single"
kind    = "unit_array"
device  = "rppd"
w       = 0.5
l       = 1.0
ratio   = [1]
dummies = 0

[[case]]
name    = "rppd_array_1x1_ring"
kind    = "unit_array"
device  = "rppd"
w       = 1.0
l       = 2.0
ratio   = [1, 1]
ring    = true

# rsil units are drawn like rppd ones, with RES in place of SalBlock and
# pSD over the body.
[[case]]
name    = "rsil_single"
kind    = "unit_array"
device  = "rsil"
w       = 0.5
l       = 20.0
ratio   = [1]
dummies = 0

[[case]]
name    = "rsil_array_1x2"
kind    = "unit_array"
device  = "rsil"
w       = 0.5
l       = 10.0
ratio   = [1, 2]

[[case]]
name    = "rsil_array_1x1_ring"
kind    = "unit_array"
device  = "rsil"
w       = 1.0
l       = 4.0
ratio   = [1, 1]
ring    = true

# ----------------------------------------------------------------------
# Odd counts
# ----------------------------------------------------------------------
# Two or more odd counts split every unit: by its fingers where they
# divide, else by its finger width, and an rppd unit by its length.

[[case]]
name    = "nmos_mirror_1x3"
kind    = "simple_mirror"
device  = "sg13_hv_nmos"
w       = 3.0
l       = 1.0
fingers = 3
ratio   = [1, 3]

[[case]]
name    = "pmos_pair_w2_f3"
kind    = "diff_pair"
device  = "sg13_hv_pmos"
w       = 2.0
l       = 1.0
fingers = 3
ratio   = [1, 1]

[[case]]
name    = "pmos_cascode_1x3"
kind    = "cascode_mirror"
device  = "sg13_hv_pmos"
w       = 2.0
l       = 1.0
fingers = 2
ratio   = [1, 3]

[[case]]
name    = "nmos_array_3x5"
kind    = "unit_array"
device  = "sg13_hv_nmos"
w       = 1.0
l       = 1.0
fingers = 1
ratio   = [3, 5]

[[case]]
name    = "rppd_array_1x3"
kind    = "unit_array"
device  = "rppd"
w       = 1.0
l       = 3.0
ratio   = [1, 3]

[[case]]
name    = "rppd_array_1x8"
kind    = "unit_array"
device  = "rppd"
w       = 2.0
l       = 10.0
ratio   = [1, 8]
