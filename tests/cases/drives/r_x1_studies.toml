# The studies on a NAND2x1 line: the skew sweep at the NAND2xp5 join with its late and early views, and the sigma
# study, at R tt 0.70 V. The spread is that of requests/ci.toml.
name = "drives_r_x1"
kit = "asap7"
flavour = "R"
length = 20
drive = "x1"
chain_pin = "A"
join = "NAND2xp5"
corners = ["tt"]
skew_window_ps = [-40, 40]
mis_gates = ["NAND2xp5"]
join_slew_limit_ps = 80
seed = 1

[vdd]
tt = [0.70]

[spread]
sigma_vthn = 0.015
sigma_abs_vthp = 0.015
sigma_l = 0.5e-9
corr_vthn_abs_vthp = 0.3
corr_vthn_l = 0.2
corr_abs_vthp_l = 0.2

[sigma]
slew_ps = 40
load_ff = 5.76
