# The line of tests/cases/pin_b/l19_nor2.toml on chain pin A at ff 0.77 V, the comparison for its pin-B figures.
name = "l19_nor2_a"
kit = "asap7"
flavour = "L"
length = 19
drive = "xp5"
chain_pin = "A"
join = "NOR2xp33"
corners = ["ff"]

[vdd]
ff = [0.77]
