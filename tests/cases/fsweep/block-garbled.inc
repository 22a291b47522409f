* ffvco settling with a unit suffix the reader does not take
.param settle = 150n
.param lead   = 100e-9
.param period = 160e-9
