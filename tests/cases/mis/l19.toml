# The CI line one stage short: at an odd length the join gate's request input switches against req_in, so the
# late and early views are held to whole-macro runs where the back segment takes the other edge (finding R17).
name = "mis_l19"
kit = "asap7"
flavour = "R"
length = 19
drive = "xp5"
chain_pin = "A"
join = "NAND2xp5"
corners = ["tt"]
skew_window_ps = [-40, 40]
mis_gates = ["NAND2xp5"]
join_slew_limit_ps = 80

[vdd]
tt = [0.70]
