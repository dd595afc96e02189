Hand-written test input for tests/deck.test: cold_y_2.txt has a row of 11 columns
* The data rows come from a cold bench run of npn13G2 at Nx = 1, 1 point a
* decade from 0.1 GHz to 10 GHz, at Vsc = 0 V and -0.5 V.
* The last column of line 3 of cold_y_2.txt was removed by hand.
* leak cold_leak.txt 2 8 cold_stop.txt 4
* expect cold_y_1.txt 3 12
* expect cold_y_2.txt 3 12
.end
