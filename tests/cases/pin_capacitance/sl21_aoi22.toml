# The pin-capacitance check on join pins with several side states: SL, a 21-stage line joined by AOI22xp5, at
# ff 0.77 V and tt 0.55 V.
name = "pincap_sl21_aoi22"
kit = "asap7"
flavour = "SL"
length = 21
drive = "xp5"
chain_pin = "A"
join = "AOI22xp5"
corners = ["ff", "tt"]

[vdd]
ff = [0.77]
tt = [0.55]
