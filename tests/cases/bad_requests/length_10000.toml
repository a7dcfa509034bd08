# a line of 10,000 stages
name = "bad"
kit = "asap7"
flavour = "R"
length = 10000
drive = "xp5"
chain_pin = "A"
join = "NAND2xp5"
corners = ["tt"]

[vdd]
tt = [0.70]
