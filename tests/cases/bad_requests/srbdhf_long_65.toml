# a benchmark path one stage past the longest
name = "bad"
kit = "asap7"
flavour = "R"
length = 20
drive = "xp5"
chain_pin = "A"
join = "NAND2xp5"
corners = ["tt"]
seed = 1

[vdd]
tt = [0.70]

[vddfit]
sweep = [0.30, 1.00]
step = 0.05
fit = [0.50, 0.60, 0.70, 0.80]

[spread]
sigma_vthn = 0.015
sigma_abs_vthp = 0.015
sigma_l = 0.5e-9
corr_vthn_abs_vthp = 0.3
corr_vthn_l = 0.2
corr_abs_vthp_l = 0.2

[srbdhf]
short = 5
long = 65
monte_carlo = "tt_0p70"
