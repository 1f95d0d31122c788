# ---------------------------------------------------------------------------
# moccii-paper.toml  written sizing case of the loader tests, paper variant
# ---------------------------------------------------------------------------

[block]
name    = "moccii"
variant = "paper"
origin  = "case"

# Devices. Width is per finger in um; every unit of a row has two fingers.

[device.MN1]
type         = "nfet_01v8"
finger_width = 2.0
length       = 1.0
fingers      = 4

[device.MN2]
type         = "nfet_01v8"
finger_width = 2.0
length       = 1.0
fingers      = 4

[device.MN3]
type         = "nfet_01v8"
finger_width = 2.0
length       = 1.0
fingers      = 4

[device.MN4]
type         = "nfet_01v8"
finger_width = 2.0
length       = 1.0
fingers      = 4

[device.MOA1]
type         = "pfet_01v8"
finger_width = 2.0
length       = 1.0
fingers      = 8

[device.MOA2]
type         = "pfet_01v8"
finger_width = 2.0
length       = 1.0
fingers      = 8

# Placement plans. Each letter is one two-finger unit of the named device.

[layout.moccii_mn_array]
rows    = ["ABCDDCBA"]
devices = { A = "MN1", B = "MN2", C = "MN3", D = "MN4" }
dummies = 1

[layout.moccii_oa_pair]
rows    = ["ABBA", "BAAB"]
devices = { A = "MOA1", B = "MOA2" }
dummies = 2

# The top cell's blocks take a row for each unit size.

[layout.moccii]
dummies = 1
