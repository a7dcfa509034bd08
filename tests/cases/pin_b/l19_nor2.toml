# A pin-B line unlike CI's: the L flavour, 19 stages, joined by NOR2xp33, at tt 0.60 V and ff 0.77 V.
name = "pin_b_l19"
kit = "asap7"
flavour = "L"
length = 19
drive = "xp5"
chain_pin = "B"
join = "NOR2xp33"
corners = ["tt", "ff"]

[vdd]
tt = [0.60]
ff = [0.77]
