# A request unlike CI's for the views at more than one point: SL, 19 stages on chain pin B, the NOR2xp33 join, whose
# pin is held low while the request alone switches it, at tt 0.55 V and ff 0.77 V.
name = "mis_sl19_nor2_b"
kit = "asap7"
flavour = "SL"
length = 19
drive = "xp5"
chain_pin = "B"
join = "NOR2xp33"
corners = ["tt", "ff"]
skew_window_ps = [-40, 40]
mis_gates = ["NOR2xp33"]
join_slew_limit_ps = 80
mis_points = ["tt_0p55", "ff_0p77"]

[vdd]
tt = [0.55]
ff = [0.77]
