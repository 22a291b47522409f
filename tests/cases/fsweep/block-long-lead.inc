* ffvco settling with the lead a thousand times too long
.param settle = 150e-9
.param lead   = 1e-3
.param period = 160e-9
