Hand-written test input for tests/deck.test: cold_y_1.txt has a garbled field
* The data rows come from a cold bench run of npn13G2 at Nx = 1, 1 point a
* decade from 0.1 GHz to 10 GHz, at Vsc = 0 V and -0.5 V.
* A digit in line 2, column 5 of cold_y_1.txt was replaced by hand with
* the letter O.
* leak cold_leak.txt 2 8 cold_stop.txt 4
* expect cold_y_1.txt 3 12
* expect cold_y_2.txt 3 12
.end
