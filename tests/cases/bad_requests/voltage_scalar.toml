# one voltage where a list is expected
name = "bad"
kit = "asap7"
flavour = "R"
length = 20
drive = "xp5"
chain_pin = "A"
join = "NAND2xp5"
corners = ["tt"]

[vdd]
tt = 0.70
