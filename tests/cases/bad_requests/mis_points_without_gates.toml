# mis_points with no gates to sweep
name = "bad"
kit = "asap7"
flavour = "R"
length = 20
drive = "xp5"
chain_pin = "A"
join = "NAND2xp5"
corners = ["tt"]
mis_points = ["tt_0p70"]

[vdd]
tt = [0.70]
