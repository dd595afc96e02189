Hand-written test input for tests/ladder.test: ladder_y.txt is missing
* The deck declares a result file that the folder does not hold.
* expect ladder_y.txt 61 6
.end
