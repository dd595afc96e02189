@TITLE@
* expect ladder_y.txt 61 6

* Lower gmin
* ngspice puts gmin across every junction and diode. The default of 1e-12 S
* is 0.55 % of Re(Y) at 0.1 GHz and Nx = 1, so every deck sets 1e-20 S.
.option gmin=1e-20

* Drive the ladder input on port 1
Vin n0 0 dc 0 ac 1 portnum 1 z0 50

* Build the T sections
* Each section is a resistor r/(2N), a shunt capacitor c/N to ground at the
* middle node and a second resistor r/(2N). With each capacitor at the middle
* of its section, the midpoint rule of the line, y11 stays within about 1e-4
* of the distributed line at fb for N = 64, where a resistor-first section
* misses by 2 %. The far end is left open, so the last half resistor carries
* no current.
@SECTIONS@

* Add a dummy second port
* ngspice's sp analysis refuses a single port ("Only one RF Port is found"),
* so port 2 exists only for that. It sits on a node of its own, matched to
* ground by 50 ohm, and nothing reads it but the check on y12.
Vdummy dummy 0 dc 0 ac 1 portnum 2 z0 50
Rdummy dummy 0 50

.control
* Write 15 significant digits
set numdgt=15

* Sweep 0.1 to 100 GHz
sp dec 20 1e8 1e11
wrdata ladder_y.txt Y_1_1 Y_1_2
quit
.endc
.end
