# A request unlike CI's for the larger drives: the L flavour, a 19-stage NAND2x2 line on chain pin B with the
# NOR2xp33 join, characterised and timed at tt and ff, and its delay against VDD swept at tt.
name = "drives_l19_x2_b"
kit = "asap7"
flavour = "L"
length = 19
drive = "x2"
chain_pin = "B"
join = "NOR2xp33"
corners = ["tt", "ff"]

[vdd]
tt = [0.70]
ff = [0.77]

[vddfit]
sweep = [0.30, 1.00]
step = 0.05
fit = [0.50, 0.60, 0.70, 0.80]
