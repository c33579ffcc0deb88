# results test: a locked part with a lower limit, an upper limit and a corner list
kind = "models"

[[spec]]
name = "eye_height"
figure = "eye.height_mv"
min = 60
unit = "mV"

[[spec]]
name = "s11"
figure = "s11.s11_max_db"
max = -10
unit = "dB"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "a logic bench"
