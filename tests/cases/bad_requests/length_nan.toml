# a length that is not a number
name = "bad"
kit = "asap7"
flavour = "R"
length = nan
drive = "xp5"
chain_pin = "A"
join = "NAND2xp5"
corners = ["tt"]

[vdd]
tt = [0.70]
