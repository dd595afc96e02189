@TITLE@
@COMMENTS@

* Read the corner header and the written view
.include "@HEADER@"
.include "@VIEW@"
.option gmin=1e-20

* Place the view with an Nx other than its own
* ngspice must stop on the view's guard resistor before the operating point.
Xguard c b 0 0 @DEVICE@ Nx=@NX@
Vc c 0 dc 0
Vb b 0 dc 0

.op
.end
