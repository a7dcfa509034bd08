# an infinite join-pin slew limit
name = "bad"
kit = "asap7"
flavour = "R"
length = 20
drive = "xp5"
chain_pin = "A"
join = "NAND2xp5"
corners = ["tt"]
skew_window_ps = [-40, 40]
mis_gates = ["NAND2xp5"]
join_slew_limit_ps = inf

[vdd]
tt = [0.70]
