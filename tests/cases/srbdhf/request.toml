# The SRBDHF benchmark of CI: the macro of requests/ci.toml as the delay line, with logic paths of 5 and 7 stages.
# ASAP7 ships no statistics; the spread is the same choice as in requests/ci.toml.
name = "bench"
kit = "asap7"
flavour = "R"
length = 20
drive = "xp5"
chain_pin = "A"
join = "NAND2xp5"
corners = ["tt", "ss"]
seed = 1

[vdd]
tt = [0.50, 0.60, 0.70, 0.80]
ss = [0.63]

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
long = 7
monte_carlo = "tt_0p70"
