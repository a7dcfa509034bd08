name = "pin_b_l7_ff"
kit = "asap7"
flavour = "L"
length = 7
drive = "xp5"
chain_pin = "B"
join = "NAND2xp5"
corners = ["ff"]

[vdd]
ff = [0.77, 0.60]
