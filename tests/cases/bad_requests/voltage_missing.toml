# a corner without its voltages
name = "bad"
kit = "asap7"
flavour = "R"
length = 20
drive = "xp5"
chain_pin = "A"
join = "NAND2xp5"
corners = ["tt", "ss"]

[vdd]
tt = [0.70]
