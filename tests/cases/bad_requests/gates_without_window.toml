# gates to sweep with no skew window
name = "bad"
kit = "asap7"
flavour = "R"
length = 20
drive = "xp5"
chain_pin = "A"
join = "NAND2xp5"
corners = ["tt"]
mis_gates = ["NOR2xp33"]

[vdd]
tt = [0.70]
