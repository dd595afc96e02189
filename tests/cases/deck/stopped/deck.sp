Hand-written test input for tests/deck.test: a sweep stopped on leakage
* The data rows come from a cold bench run of npn13G2 at Nx = 1 wired with
* its collector forward biased, at Vsc = 0 V, -0.5 V and -1 V. The sweep
* stopped at -0.5 V.
* leak cold_leak.txt 3 8 cold_stop.txt 4
* expect cold_y_1.txt 3 12
* expect cold_y_2.txt 3 12
* expect cold_y_3.txt 3 12
.end
