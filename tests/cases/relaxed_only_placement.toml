variants = ["relaxed"]

[[region]]
name = "inv_n"
half = "lower"
row = "n"
column = 2
chain = ["VGND", "A", "Y"]

[[region]]
name = "inv_p"
half = "lower"
row = "p"
column = 2
chain = ["VPWR", "A", "Y"]
