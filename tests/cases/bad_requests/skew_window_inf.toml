# an infinite end of the skew window
name = "bad"
kit = "asap7"
flavour = "R"
length = 20
drive = "xp5"
chain_pin = "A"
join = "NAND2xp5"
corners = ["tt"]
skew_window_ps = [-inf, 40]
mis_gates = ["NAND2xp5"]
join_slew_limit_ps = 80

[vdd]
tt = [0.70]
