# A four-input NOR in the lower half: four adjacent nfet gates, and the series pfets on the same lines
name = "four"
function = "~(A | B | C | D)"
ports = ["A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "X"]

[[region]]
name = "nor_n"
half = "lower"
row = "n"
column = 2
chain = ["X", "A", "VGND", "B", "X", "C", "VGND", "D", "X"]

[[region]]
name = "nor_p"
half = "lower"
row = "p"
column = 2
chain = ["VPWR", "A", "m", "B", "o", "C", "s", "D", "X"]

[[pad]]
net = "A"
half = "lower"

[[pad]]
net = "B"
half = "lower"

[[pad]]
net = "C"
half = "lower"

[[pad]]
net = "D"
half = "lower"

[[strap]]
net = "X"
half = "lower"
at = ["nor_n", "nor_p", "c11"]

[pins]
X = "c11"
