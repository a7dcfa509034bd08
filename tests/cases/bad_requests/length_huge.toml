# length past every limit, as a 64-bit integer
name = "bad"
kit = "asap7"
flavour = "R"
length = 9223372036854775807
drive = "xp5"
chain_pin = "A"
join = "NAND2xp5"
corners = ["tt"]

[vdd]
tt = [0.70]
