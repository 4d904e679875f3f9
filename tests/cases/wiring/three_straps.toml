# Three straps of nets a, b and c over the same 2 um of met1. Strap boxes are 0.23 um tall, so
# heights 0.37 um apart keep exactly m1.2. The least cost is a at 0.73, b at 1.47 and c at 1.10
# (10 + 5 + 0); b at its cheapest height 0.73 would push a to 1.10 (cost 20).
[expect]
"strap of a" = "y = 0.73"
"strap of b" = "y = 1.47"
"strap of c" = "y = 1.10"

[[item]]
name = "strap of a"
options = [
    { label = "y = 0.73", cost = 10, shapes = [["met1", "a", 0, 615, 2000, 845]] },
    { label = "y = 1.10", cost = 20, shapes = [["met1", "a", 0, 985, 2000, 1215]] },
]

[[item]]
name = "strap of b"
options = [
    { label = "y = 0.73", cost = 0, shapes = [["met1", "b", 0, 615, 2000, 845]] },
    { label = "y = 1.10", cost = 50, shapes = [["met1", "b", 0, 985, 2000, 1215]] },
    { label = "y = 1.47", cost = 5, shapes = [["met1", "b", 0, 1355, 2000, 1585]] },
]

[[item]]
name = "strap of c"
options = [
    { label = "y = 1.10", cost = 0, shapes = [["met1", "c", 0, 985, 2000, 1215]] },
    { label = "y = 1.47", cost = 0, shapes = [["met1", "c", 0, 1355, 2000, 1585]] },
]
