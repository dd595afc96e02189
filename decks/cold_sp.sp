@TITLE@
@COMMENTS@

* Read the corner header and the cell netlists
.include "@HEADER@"
@NETLIST_INCLUDES@

* Lower gmin
* ngspice puts gmin across every junction and diode. The default of 1e-12 S
* is 0.55 % of Re(Y) at 0.1 GHz and Nx = 1, so every deck sets 1e-20 S.
.option gmin=1e-20

* Place the device with the collector on port 1 and the base on port 2
Xdut c b 0 0 @DEVICE@
Vc c 0 dc 0 ac 1 portnum 1 z0 50
Vb b 0 dc 0 ac 1 portnum 2 z0 50

.control
* Write 15 significant digits
* The default of 9 digits would make the upper round-off levels identical.
set numdgt=15

* List the biases
* Vbe is 0 and the collector carries +|Vsc| for each Vsc.
set collector_volts = ( @COLLECTOR_VOLTS@ )
set vsc_values = ( @VSC_VALUES@ )
set stopped = 0

* Check leakage at each bias in sweep order
* A device that draws more than the limit is not cold. The sweep stops at the
* first such bias, records it, and runs no S-parameter analysis at all.
foreach index @BIAS_INDEXES@
  alter vc dc = $collector_volts[$index]
  op
  let vsc = $vsc_values[$index]
  let icollector = vc#branch
  let ibase = vb#branch
  let leak = abs(icollector)
  if abs(ibase) > leak
    let leak = abs(ibase)
  end
  let limit = @LEAK_LIMIT@
  setscale vsc
  set appendwrite
  wrdata @LEAK_FILE@ icollector ibase leak limit
  unset appendwrite
  if leak > limit
    wrdata @STOP_FILE@ leak limit
    set stopped = 1
    break
  end
end

* Sweep S-parameters at every bias of a cold device
if $stopped = 0
  foreach index @BIAS_INDEXES@
    alter vc dc = $collector_volts[$index]
    sp dec @PPD@ @FSTART@ @FSTOP@
    wrdata @Y_PREFIX@{$index}.txt Y_1_1 Y_1_2 Y_2_1 Y_2_2
  end
end
quit
.endc
.end
