Hand-written test input for tests/deck.test: a good cold run of two biases
* The data rows come from a cold bench run of npn13G2 at Nx = 1, 1 point a
* decade from 0.1 GHz to 10 GHz, at Vsc = 0 V and -0.5 V.
* leak cold_leak.txt 2 8 cold_stop.txt 4
* expect cold_y_1.txt 3 12
* expect cold_y_2.txt 3 12
.end
