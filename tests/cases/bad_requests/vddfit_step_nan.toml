# a VDD step that is not a number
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
step = nan
fit = [0.50, 0.60, 0.70, 0.80]
