# The pin-capacitance check on a short NAND2x1 line joined by MAJIxp5, L at tt 0.70 V.
name = "pincap_l9_maji_x1"
kit = "asap7"
flavour = "L"
length = 9
drive = "x1"
chain_pin = "A"
join = "MAJIxp5"
corners = ["tt"]

[vdd]
tt = [0.70]
