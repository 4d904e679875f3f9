[[region]]
name = "inv_n"
half = lower
row = "n"
column = 2
chain = ["VGND", "A", "Y"]
