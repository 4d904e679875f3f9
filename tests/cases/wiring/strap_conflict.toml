# Strap b has one height, and both heights of strap c overlap it, so no wiring exists and the
# refusal names m1.2 between b and c. Strap a keeps clear of both and does not bind.
refused = ["m1.2 between b and c"]

[[item]]
name = "strap of a"
options = [
    { label = "y = 0.73", cost = 0, shapes = [["met1", "a", 0, 615, 2000, 845]] },
]

[[item]]
name = "strap of b"
options = [
    { label = "y = 1.10", cost = 0, shapes = [["met1", "b", 0, 985, 2000, 1215]] },
]

[[item]]
name = "strap of c"
options = [
    { label = "y = 1.10", cost = 0, shapes = [["met1", "c", 0, 985, 2000, 1215]] },
    { label = "y = 1.23", cost = 0, shapes = [["met1", "c", 0, 1115, 2000, 1345]] },
]

# li1 of a on a line beside b's pad keeps li.3 with it, so it does not bind either
[[fixed]]
shape = ["li1", "b", 145, 1025, 315, 1355]

[[item]]
name = "reach of a"
options = [
    { label = "li1 to 0.85", cost = 0, shapes = [["li1", "a", 375, 600, 545, 855]] },
]
