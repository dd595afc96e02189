Hand-written test input for tests/ladder.test: ladder_y.txt is short
* The data rows come from an ngspice 45 run of ladder_n64.sp. The last of
* the 61 rows was removed by hand.
* expect ladder_y.txt 61 6
.end
