# The pin-capacitance check at the lowest DVS voltage of the library run, R at tt 0.45 V.
name = "pincap_r20_tt045"
kit = "asap7"
flavour = "R"
length = 20
drive = "xp5"
chain_pin = "A"
join = "NAND2xp5"
corners = ["tt"]

[vdd]
tt = [0.45]
