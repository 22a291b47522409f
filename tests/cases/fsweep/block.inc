* ffvco settling as the deck reads it
.param settle = 150e-9
.param lead   = 100e-9
.param period = 160e-9
