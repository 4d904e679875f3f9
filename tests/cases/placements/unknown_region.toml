# xor2_1's placements with a fault in the second: a strap at region aoi_q, which it does not have
# xor2_1 at one finger: NOR2 in the lower half, AOI21 in the upper half; A and B run the full height.
# The cell width follows from the widest row; a region folds to the right, and what lies to its
# right in that row moves with it. The generator takes the first placement that wires at the asked
# finger counts.
name = "narrow"
function = "A ^ B"
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]

[[region]]
name = "nor_n"
half = "lower"
row = "n"
column = 2
chain = ["n", "B", "VGND", "A", "n"]

[[region]]
name = "nor_p"
half = "lower"
row = "p"
column = 2
chain = ["n", "B", "m", "A", "VPWR"]

[[region]]
name = "aoi_n"
half = "upper"
row = "n"
column = 2
chain = ["VGND", "B", "q", "A", "X", "n", "VGND"]

[[region]]
name = "aoi_p"
half = "upper"
row = "p"
column = 2
chain = ["r", "B", "VPWR", "A", "r", "n", "X"]

# the gap that takes the pad of each input's line; A below, B and n above, so that no two
# one-finger pads sit on adjacent lines in one gap
[[pad]]
net = "A"
half = "lower"

[[pad]]
net = "B"
half = "upper"

[[pad]]
net = "n"
half = "upper"

# n: the NOR2 drains of both rows go to column 1 in met1, and column 1 climbs in li1 to the
# upper half, where a strap reaches the pads of n
[[strap]]
net = "n"
half = "lower"
at = ["c1", "nor_n"]

[[strap]]
net = "n"
half = "lower"
at = ["c1", "nor_p"]

[[strap]]
net = "n"
half = "upper"
at = ["c1", "pad"]

# A: its pads and column 6, right of the NOR2, which is the pin; a fold of the NOR2 adds pads of
# A and B in the lower gap, and their joins would take every track of a pin on a pad line
[[strap]]
net = "A"
half = "lower"
at = ["pad", "c6"]

# X: nfet drains and pfet drain meet on column 6, right of both AOI21 rows, which is the pin
[[strap]]
net = "X"
half = "upper"
at = ["aoi_n", "c6"]

[[strap]]
net = "X"
half = "upper"
at = ["aoi_p", "c6"]

[[strap]]
net = "r"
half = "upper"
at = ["aoi_p"]

[pins]
A = "c6"
B = "pad"
X = "c6"

# One site wider, for the folds that the narrow placement cannot wire (aoi_p at any count above
# one, nor_p with aoi_n). Both input pins sit on column 1, left of every region, so no fold moves
# them and no strap of a folded region passes over them. n climbs on column 2.
[[placement]]
name = "wide"

[[placement.region]]
name = "nor_n"
half = "lower"
row = "n"
column = 3
chain = ["VGND", "A", "n", "B", "VGND"]

[[placement.region]]
name = "nor_p"
half = "lower"
row = "p"
column = 3
chain = ["VPWR", "A", "m", "B", "n"]

[[placement.region]]
name = "aoi_n"
half = "upper"
row = "n"
column = 3
chain = ["X", "A", "q", "B", "VGND", "n", "X"]

[[placement.region]]
name = "aoi_p"
half = "upper"
row = "p"
column = 3
chain = ["r", "A", "VPWR", "B", "r", "n", "X"]

[[placement.pad]]
net = "A"
half = "upper"

[[placement.pad]]
net = "B"
half = "lower"

[[placement.pad]]
net = "n"
half = "upper"

[[placement.strap]]
net = "n"
half = "lower"
at = ["c2", "nor_n"]

[[placement.strap]]
net = "n"
half = "lower"
at = ["c2", "nor_p"]

[[placement.strap]]
net = "n"
half = "upper"
at = ["c2", "pad"]

[[placement.strap]]
net = "A"
half = "upper"
at = ["pad", "c1"]

[[placement.strap]]
net = "B"
half = "lower"
at = ["pad", "c1"]

[[placement.strap]]
net = "X"
half = "upper"
at = ["aoi_n", "c7"]

[[placement.strap]]
net = "X"
half = "upper"
at = ["aoi_q", "c7"]

[[placement.strap]]
net = "r"
half = "upper"
at = ["aoi_p"]

[placement.pins]
A = "c1"
B = "c1"
X = "c7"
