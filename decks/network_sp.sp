@TITLE@
@COMMENTS@

* Read the network view
.include "@NETWORK@"
.temp @TEMPERATURE@

* Lower gmin
* ngspice puts gmin across the network's diode. The default of 1e-12 S is
* 0.55 % of Re(Y) at 0.1 GHz and Nx = 1, so this deck sets 1e-20 S.
.option gmin=1e-20

* Place the network with c on port 1 and a dummy port 2
* The sp analysis stops on a circuit with a single port, so port 2 stands
* on a node of its own and carries no current.
Xnetwork c 0 @SUBCKT@
Vc c 0 dc 0 ac 1 portnum 1 z0 50
Vdummy dummy 0 dc 0 ac 1 portnum 2 z0 50

.control
* Write 15 significant digits
set numdgt=15
set appendwrite

* Run one sp analysis a table point
* The points of a refined table lie on no single sweep, so each point is a
* sweep of one frequency. Each plot is destroyed after it is written,
* because ngspice slows down as the plots pile up.
@POINTS@
quit
.endc
.end
