Hand-written test input for tests/ladder.test: a good ladder run
* ladder_y.txt is the result file of an ngspice 45 run of ladder_n64.sp,
* copied unchanged.
* expect ladder_y.txt 61 6
.end
