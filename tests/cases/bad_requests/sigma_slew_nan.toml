# a sigma slew that is not a number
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

[spread]
sigma_vthn = 0.015
sigma_abs_vthp = 0.015
sigma_l = 0.5e-9
corr_vthn_abs_vthp = 0.3
corr_vthn_l = 0.2
corr_abs_vthp_l = 0.2

[sigma]
slew_ps = nan
load_ff = 5.76
