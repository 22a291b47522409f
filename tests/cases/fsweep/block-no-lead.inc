* ffvco settling with the lead left out
.param settle = 150e-9
.param period = 160e-9
