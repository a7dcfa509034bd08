# one stage past the longest line
name = "bad"
kit = "asap7"
flavour = "R"
length = 65
drive = "xp5"
chain_pin = "A"
join = "NAND2xp5"
corners = ["tt"]

[vdd]
tt = [0.70]
