Hand-written test input for tests/ladder.test: ladder_y.txt has a garbled field
* The data rows come from an ngspice 45 run of ladder_n64.sp. A digit in
* line 2, column 3 of ladder_y.txt was replaced by hand with the letter O.
* expect ladder_y.txt 61 6
.end
