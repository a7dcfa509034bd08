# A pin-B line with the x1 drive: the L flavour, 19 stages, joined by NOR2xp33, at tt 0.60 V.
name = "pin_b_l19_x1"
kit = "asap7"
flavour = "L"
length = 19
drive = "x1"
chain_pin = "B"
join = "NOR2xp33"
corners = ["tt"]

[vdd]
tt = [0.60]
