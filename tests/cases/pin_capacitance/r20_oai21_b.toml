# The pin-capacitance check with the chain on pin B and an OAI21xp5 join, R at ss 0.63 V.
name = "pincap_r20_oai21_b"
kit = "asap7"
flavour = "R"
length = 20
drive = "xp5"
chain_pin = "B"
join = "OAI21xp5"
corners = ["ss"]

[vdd]
ss = [0.63]
