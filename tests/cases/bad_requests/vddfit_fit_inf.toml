# an infinite fit voltage
name = "bad"
kit = "asap7"
flavour = "R"
length = 20
drive = "xp5"
chain_pin = "A"
join = "NAND2xp5"
corners = ["tt"]

[vdd]
tt = [0.70]

[vddfit]
sweep = [0.30, 1.00]
step = 0.05
fit = [0.50, 0.60, 0.70, inf]
