# Subrix user guide

Subrix fits the collector–substrate network of the IHP SG13G2 npn13G2 to ngspice cold-mode runs of the kit's own device. It writes a device view for your timing decks, the network alone as a subcircuit, and a table of the network's admittance over frequency and bias for back ends that read tables. This guide starts with the network and how it sits in the kit's card. It then shows how you run the tool, what it writes, how the method works and how its results are judged, and it ends with the tool's limits. The figures of a release stand on the generated page `doc/results.md` (section 3, "The results page").

## 1. The design

### The network

The network is the substrate complex of the paper "Extraction of the substrate complex for HBT/BJT transistors" (section Model analysis). It sits between two ports, the collector c and the substrate s.

| Port | Meaning |
|---|---|
| c | collector terminal of the device |
| s | substrate |

| Element | Between | Meaning |
|---|---|---|
| Cscp | c and s | trench capacitance, a constant |
| Rcx | c and the junction | series resistance on the collector side |
| Cjs(V) = cjs/(1 − V/vds)^zs | Rcx and the substrate branch | substrate junction, V = Vsc |
| Rsu parallel to Csu | the junction and s | substrate below the junction |

Rcx, Cjs and the Rsu–Csu pair form one series branch from c to s, and Cscp lies in parallel with that branch. Ctot = Cjs + Cscp is the total capacitance that you see at low frequency.

### How the network maps onto the kit's card

The kit's npn13G2 is a VBIC card (level 9) inside a subcircuit with the ports c, b, e and bn. Its substrate elements map onto the network as shown below. The laws are those of the kit's `sg13g2_hbt_mod.lib`, and the values follow from them at the typical corner and 27 °C.

| Network element | Kit element | Law in the card | Nx = 1 | Nx = 10 |
|---|---|---|---|---|
| Cjs(V): cjs, vds, zs | VBIC cjcp, ps, ms | 4.56 fF·(Nx/4)^0.8·vbic_cjcp, 0.46 V, 0.23 | 1.50424 fF | 9.49111 fF |
| Rsu | subcircuit Rsub plus VBIC rs | 300 Ω + 100 Ω·Nx, plus 1 Ω | 401 Ω | 1301 Ω |
| Csu | subcircuit Csub | 23 fF − 1.5 fF·Nx | 21.5 fF | 8 fF |
| Cscp | none (added by Subrix between c and bn) | | 0 | 0 |
| Rcx | VBIC rcx plus rbp | (13 Ω·vbic_rcx + 5.5 Ω)·4/Nx | 74 Ω | 7.4 Ω |

Rcx is read from the card and never fitted. The junction sits at the VBIC parasitic-base node bp, which also carries the parasitic base–emitter junction cjep. That junction reaches the base through rbx, so inside the card the network is coupled to the base, which matters for the method (section 4, "The settling stage"). The fit never uses the card's values. The report shows them beside the extracted ones, and the card_params row holds the extraction to them.

### Bases A and B

The network admittance Y is taken from the two-port of the cold transistor, with the collector as port 1 and the base as port 2. Two bases are formed at every bias.

| Basis | Formula | Use |
|---|---|---|
| A | y11 + y12 | the conventional basis, computed for the PR flags and the report only |
| B | y11 + j·Im(y12) | the basis that the method fits |

Basis A adds y12 to cancel the base–collector capacitance, which assumes that the cold transistor is a pure Π network. It is not. The transfer admittance y12 need not be positive real, so the real part of basis A can fall below zero, which no passive port can show. Basis B cancels the capacitance as before but takes its real part from the driving-point admittance y11 alone, so it stays positive real (paper, section A new basis function, and "Exact relations of the substrate network", section 6). The results page counts the negative points of both bases on the kit. A fit to basis A fails even where basis A stays positive, because the first regression gives a negative Rsux, as the planted fault basis_y11_plus_y12 shows (section 5, "Planted faults").

## 2. Running it

### The make commands

You need the ihp-sg13g2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 and the `signoff` command on your path.

| Command | What it does |
|---|---|
| `make models` | characterises npn13G2 at Nx = 1 to 10 at the HBT corners typ, bcs and wcs, one flow a corner side by side. Each flow writes `build/models/CORNER/` and `build/report/CORNER.md`, splits Ctot into area and perimeter terms and writes `build/report/scale.CORNER.md` |
| `make results` | writes the results page `doc/results.md` from those reports (section 3, "The results page") |
| `make check` | runs the unit tests and the independent Python fit, prints `signoff/pending` and refuses an accuracy row on it, re-measures any model left out of the library, and ends with `signoff run signoff/subrix.toml` |
| `make bench` | times the extraction of Nx = 1 and Nx = 10 at typ in the fresh build folder `build/bench`. It gates nothing |

`make models`, `make check` and `make bench` first run `make setup`. It installs Tcl, tcllib, tcllib-critcl and python3-venv from Debian when they are missing, and creates `build/venv` with the pinned numpy and lmfit of `tests/python-requirements.txt`, again whenever that file changes.

`make models` runs `bin/corners flows/extract.tcl typ bcs wcs`, which runs the flow for every corner at once, writes each output to `build/log/extract.CORNER.txt` and prints each log with the corner in front of every line. It exits with status 1 when any flow fails. Without `JOBS`, each flow's cap is `nproc` divided by the number of corners, and at least 1. `CORNERS` narrows the list, as in `make models CORNERS=bcs`, for `make left-out` and `make results` too. `bin/corners` refuses an empty corner list, a corner named twice and a build folder that it cannot write, and it removes the corners' old logs first, so a flow that leaves no log fails the run.

### A flow file

You drive Subrix with a flow file, a Tcl script that calls the commands of this section, and `bin/subrix FLOW.tcl` runs it from the top of the repository. The four shipped flows, `flows/extract.tcl`, `flows/compliance.tcl`, `flows/left_out.tcl` and `flows/bench.tcl`, share one prologue. Without its comments, `flows/extract.tcl` reads as follows.

```tcl
::subrix::flow::prologue -corner $argv
char_substrate npn13g2 -bench cold -basis y11_jimy12 -also {1 2 3 4 5 6 7 8 9 10}
write_device npn13g2 build/models
write_network npn13g2 build/models
write_table npn13g2 build/models
check_table npn13g2
report_substrate npn13g2 build/report
char_scaling npn13g2 -fit {1 2 4 6 8 10} -predict {3 5 7 9}
report_scaling npn13g2 build/report
```

`::subrix::flow::prologue` sets the kit ihp-sg13g2, the corner from signoff's environment or the command line, and the jobs cap from `SUBRIX_JOBS`, which make exports from `JOBS`. It defines the device npn13g2 on the subcircuit npn13G2 and the standard bench `cold`, Vsc 0 to −2.5 V in 0.25 V steps from 0.1 to 100 GHz at 20 points a decade, and it gives the geometries. Each flow passes only the options that differ.

| Option | What it gives |
|---|---|
| `-corner WORDS` | the command-line words, which name the corner or none |
| `-geometries` | the configured library of `signoff/subrix.toml` by default, or a list of Nx, or `left_out` for the corner's models on the pending list. With none there, it says so, defines nothing and gives an empty list |
| `-build FOLDER` | the build folder |
| `-pending PATH` | the pending list |

`-also` extracts the geometries that the library leaves out for the split (section 4, "Geometry scaling"). Their views go to the left-out folder, and no library row reads them.

You can write a flow of your own with the plain commands. This one characterises Nx = 1 and Nx = 10 at typ. Give it folders of its own, because `write_device` removes the views of the device that its run did not write.

```tcl
set_var kit ihp-sg13g2
set_var corner typ
set_var temperature 27
define_device npn13g2 -subckt npn13G2 -geometry {Nx {1 10}}
define_bench cold -vbe 0 -vsc {0 -0.25 -0.5 -0.75 -1.0 -1.25 -1.5 -1.75 -2.0 -2.25 -2.5} \
    -fstart 1e8 -fstop 1e11 -ppd 20
char_substrate npn13g2 -bench cold -basis y11_jimy12
write_device npn13g2 build/mine/models
write_network npn13g2 build/mine/models
write_table npn13g2 build/mine/models -vsc {0 -1 -2.5} -freq {1e9 1e10 5e10}
check_table npn13g2
report_substrate npn13g2 build/mine/report
```

A shipped flow takes its corner from its command line, as in `bin/subrix flows/extract.tcl bcs`, or runs at typ. Under `signoff` the header, netlist, corner and temperature come from `SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_CORNER` and `SIGNOFF_TEMP`, and a corner on the command line must be the same one. The header must load the corner's own section of the kit's `cornerHBT.lib`, and its `.temp` must give the run temperature. Without `.temp` it stands for 27 °C, ngspice's default. A mismatch stops the flow, as in `subrix: header HEADER loads section hbt_typ, but corner bcs is hbt_bcs`.

`bin/subrix` reads the whole flow before it runs any of it. Every top-level command must be complete and must call a command that exists or a `proc` defined earlier, so an unclosed brace or a misspelled `write_devise` stops the flow before the first simulation. An error names the flow file, the line where the command starts and the command, as in `subrix: FLOW.tcl line 5: define_bench cold: -fstop 1e8 Hz is not above -fstart 1e9 Hz`. A top-level `return` ends the flow early. `bin/subrix` exits with status 0 when the flow completes, 1 when a command fails and 2 when the flow file does not exist.

### The commands

| Command | What it does |
|---|---|
| `set_var NAME VALUE` | sets a run variable and prints `set NAME to 'VALUE'` |
| `define_device NAME -subckt SUBCKT -geometry {Nx {VALUES}}` | reads the subcircuit from the corner's model files, takes its geometry range from the card and records its geometries |
| `define_bench NAME -vbe 0 -vsc {VALUES} [-fstart 1e8] [-fstop 1e11] [-ppd 20]` | checks the biases and the sweep, and records a cold bench |
| `char_substrate DEVICE -bench NAME [-basis y11_jimy12] [-also {NX...}]` | runs the kit's cold bench, extracts each model in a worker of its own and prints the extraction figures. `-also` adds geometries outside the library |
| `write_device DEVICE FOLDER` | writes the device views, plays them back, puts each passing library view and `params.csv` into `FOLDER/CORNER` and every other view into the left-out folder, and prints the playback figures |
| `write_network DEVICE FOLDER` | writes the network view of each model that `write_device` placed, beside its device view |
| `write_table DEVICE FOLDER [-vsc {VALUES}] [-freq {VALUES}]` | refines the table grid of each model with a network view and writes its admittance table beside it. The grid starts from the bench's biases and frequencies unless you give `-vsc` and `-freq` |
| `check_table DEVICE` | runs each network view in ngspice at every point of its table, as read back from the file, and prints `table_sim_err_pct` |
| `report_substrate DEVICE FOLDER` | writes the report `FOLDER/CORNER.md` |
| `report_run_time DEVICE` | prints the run time section of the report |
| `check_compliance DEVICE -bench NAME -sections N -r R -c C` | judges the compliance flag on an RC ladder of N sections with total r and c and on the kit device at every geometry, and prints `ladder_misflagged` |
| `char_scaling DEVICE -fit {NX...} -predict {NX...}` | splits Ctot of the fitted geometries into area and perimeter terms, predicts the others and prints `heldout_ratio` |
| `report_scaling DEVICE FOLDER` | writes the scaling report `FOLDER/scale.CORNER.md` |

`set_var` knows the variables below, and any other name is an error that lists them.

| Variable | Default | Checked |
|---|---|---|
| kit | ihp-sg13g2 | installed under `$PDK_ROOT` with its HBT corner file |
| corner | typ | typ, bcs or wcs, the sections hbt_typ, hbt_bcs and hbt_wcs |
| temperature | 27 | 27 °C only in this release |
| build | build | the folder for the cache, the run folders and scratch files |
| header | empty | a file that loads the corner's section of the kit's `cornerHBT.lib` and no other |
| netlist | `cells/npn13g2_dut.sp` | a file |
| cell | npn13g2_dut | the wrapper subcircuit whose parameter nx selects Nx |
| jobs | empty | a positive integer, the most processes that the run keeps busy at once. Empty means `nproc` |
| pending | `signoff/pending` | a file, read for the models left out of the library |

The commands refuse wrong input with a message that names the command, the option and the value, as in `subrix: set_var: unknown corner 'xyz' (known corners: typ, bcs, wcs)`. `define_device` refuses an Nx outside the card's range, repeated or not an integer, and a subcircuit that lacks the ports c, b, e and bn or the corner's model files. `char_substrate` refuses any basis but y11_jimy12. `char_scaling` refuses a subcircuit other than npn13G2, a repeated geometry and a condition number above 1e8. A leading zero, as in 010, which Tcl reads as octal 8 and ngspice as 10, is refused, and so are hexadecimal, binary and octal forms. `check_compliance` refuses a bench beyond 0.1 to 100 GHz.

`define_bench` refuses a Vbe other than 0, a positive Vsc, a bias given twice, and an even count of biases or fewer than 5, because fitted and unseen biases alternate from the first. It refuses a `-fstop` at or below `-fstart` or off the grid of `-ppd` points a decade, where ngspice's point count would depend on round-off. It refuses fewer than 6 fitted frequencies a bias, which the lumped branch needs, and a start below 10 MHz, from which the settling stage was not measured to reach the card at every corner (section 4, "The settling stage").

`define_device` takes the geometry range from the "Valid numbers" line above the subcircuit, Nx 1 to 10 for npn13G2 and 1 to 4 for npn13G2l and npn13G2v, and refuses a subcircuit that states none. The bench passes only Nx, so le keeps the card's default. It places the wrapper `npn13g2_dut` of the `cell` and `netlist` variables for npn13G2, and any other subcircuit as the kit defines it. A run of npn13G2l at Nx = 4 gives Ctot within 0.03 % of its own card's 8.36 fF (test commands-16.3).

### What the commands print

Every command prints its steps on lines that start with `subrix:`, and each figure once as a `name = value` line, which `signoff` reads. These are one model's lines in `build/log/extract.typ.txt`, with the measured values replaced by names in capitals.

```text
subrix: npn13g2_nx1: compliance flag on basis B: COUNT of 671 points flagged
subrix: npn13g2_nx1: cycle 1: Rsux RSUX ohm, ok
subrix: npn13g2_nx1: cycles converged at CYCLE, last change CHANGE % (Csu)
subrix: npn13g2_nx1: settling settled at step STEP, last change CHANGE % (Csu), rms RMS
subrix: npn13g2_nx1: cjs CJS fF, vds VDS V, zs ZS, Rsu RSU ohm, Csu CSU fF, Cscp CSCP fF
```

Each model's lines come after every model has returned, in the order of the geometries, and the figures follow them. The cycles end "converged" when a cycle met the stop rule and "exhausted" when the last allowed one did not, and the settling line says how the settling stage ended (section 4). `write_device` prints a line for each view that it removes because this run did not write it.

### The interactive prompt

`bin/subrix` with no argument gives a prompt with the commands loaded. Start it from the top of the repository, because the default netlist and pending list are relative paths. A command runs when it is complete, an error prints its message and the prompt carries on, and the end-of-input key ends the session.

```text
$ bin/subrix
subrix 0.1: commands set_var, define_device, define_bench, char_substrate, write_device, report_substrate, report_run_time, check_compliance, char_scaling, report_scaling
subrix> set_var corner xyz
subrix: set_var: unknown corner 'xyz' (known corners: typ, bcs, wcs)
```

### Runs, the cache and the workers

Each ngspice run works in a private folder with one thread, and a good run is kept under `build/cache/KEY/`, keyed by the SHA-256 of its deck and of every file that the deck reads. A run that fails, prints an ngspice error or writes a NaN or a short file is never cached and stops the flow with the deck's path. A cache of an older release is refused on its first hit, so remove `build/cache` once after you upgrade. `char_substrate` extracts each model in a worker process of its own, and with `jobs` J the run never keeps more than J processes busy. A parallel run gives the parameters of `set_var jobs 1` to the last digit (test pool-5.2). "Subrix internals" describes the cache, the workers, the floors of the source files and the inner tolerances of the method.

### The run-time bench

`make bench` removes `build/bench` and runs `bin/subrix flows/bench.tcl` with the geometries of `BENCH_NX`, Nx 1 and 10 by default, so every deck is simulated once and every time is this run's own. It prints the report's run time section ("Subrix internals", section 3). Nothing gates on these times.

## 3. Outputs

| File | Written by | Contents |
|---|---|---|
| `build/models/CORNER/npn13g2_nxN_device.sp` | `write_device` | device view of each library model |
| `build/models/CORNER/npn13g2_nxN_network.sp` | `write_network` | network view of each library model |
| `build/models/CORNER/npn13g2_nxN_table.csv` | `write_table` | admittance table of each library model |
| `build/models/CORNER/params.csv` | `write_device` | the library's parameters, card beside extracted |
| `build/report/CORNER.md` | `report_substrate` | report of the run |
| `build/report/scale.CORNER.md` | `report_scaling` | geometry scaling of the corner |
| `build/log/extract.CORNER.txt` | `bin/corners` | the output of the corner's flow |
| `build/work/CORNER/left_out/` | `write_device`, `write_network`, `write_table` | views and tables outside the library, and those of library models that missed their card check or playback |
| `build/work/CORNER/MODEL/` | `char_substrate` | the trial cards of the model |
| `doc/results.md` | `make results` | the results page |

Each folder holds the views of the last run only. `write_device` removes every device view that this run did not write, every network view and table of an earlier run, and an old `params.csv` when no library model is written. A command replaces or removes only files whose first line says that Subrix wrote them under that name, and any other such file stops it before it writes anything. `write_network` needs `write_device` first, whose playback decides the library, and `write_table` needs `write_network`.

### The device view

The device view is the kit's npn13G2 subcircuit with its substrate values replaced. It keeps the kit's topology, so the network stays at node bp inside the card. Use it in timing decks in place of the kit device.

| Item | In the view |
|---|---|
| Name and ports | `npn13g2_nxN_device`, N being the geometry, with c b e bn in the kit's order |
| Nx, le, El | fixed at the view's values, and held there by a guard parameter and resistor such as `nx_must_be_N` and `Rnx_must_be_N` |
| Corner | the kit's corner multipliers, held at the view's corner by the guard `corner_must_be_CORNER` |
| cjcp, ps, ms | the extracted cjs, vds and zs |
| Rsub, Csub | Rsu less the card's rs of 1 Ω, and the extracted Csu |
| Cscp | added between c and bn |

Capacitances are written in fF with an explicit `f` suffix and 15 significant digits. Comment lines at the top name the kit file and subcircuit, the corner and temperature, each guard and every replaced value with the kit's expression. Load the cornerHBT section of the view's corner before the view, and instantiate it without Nx, le or El. Replace `/opt/pdk` with your `$PDK_ROOT`, because ngspice does not expand it in a `.lib` line.

```spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include build/models/typ/npn13g2_nx1_device.sp
.option gmin=1e-20
X1 c b e s npn13g2_nx1_device
```

Without the section ngspice stops with `Undefined parameter [vbic_cje]` (test kit-8.30), and under another corner's section on `Rcorner_must_be_CORNER` (tests kit-12.4 and kit-12.5). An instance with another Nx makes the guard value infinite, and ngspice refuses the resistor with `unknown parameter (inf)` on `r.x1.rnx_must_be_N` (tests kit-8.9 and kit-8.24). The El guard is there because an instance can set El past a guard on le. Each guard resistor runs from its own node to ground. The view is written at 27 °C only.

### The network view

The network view is the fitted network alone, a subcircuit between the collector and the substrate, for a substrate-coupling netlist or a back end that takes a lumped load. For timing decks use the device view, which keeps the network inside the kit's card at node bp.

Played back against the kit, the network view fails the playback bound on Re(Y) above a few GHz at every corner, while Im(Y)/ω holds to 50 GHz. Basis B also carries the base–collector loss, which returns through the base, and the kit's own substrate current −y31 sees node bp loaded by cjep, so no network between c and s follows either. The table, which is the network's Y, fails in the same way.

| Item | In the view |
|---|---|
| Name and ports | `npn13g2_nxN_network`, with c the collector and s the substrate |
| Cscp | from c to s |
| Rcx | from c to the inner node x |
| Djs | Cjs(V) as a diode from y (anode, substrate side) to x, with cjo = cjs, vj = vds, m = zs, is = 1e-30 A and tnom the run temperature |
| Rsu, Csu | in parallel from y to s |
| Nx | fixed and guarded by `nx_must_be_N`, as in the device view |

The diode carries no DC current to speak of (test table-5.3 measures 2.5e-20 A at 2.5 V reverse). Set `.option gmin=1e-20`, as the view's header says, because ngspice puts gmin across the diode, and its default of 1e-12 S moves Re(Y) at 0.1 GHz and Nx = 1 by 0.55 % (test table-5.2). The deck below runs the typ network of Nx = 1 at Vsc = −1 V, with a dummy second port that the sp analysis needs.

```spice
* Y of the typ network of Nx = 1 at Vsc = -1 V
.include build/models/typ/npn13g2_nx1_network.sp
.option gmin=1e-20
X1 c 0 npn13g2_nx1_network
Vc c 0 dc 1 ac 1 portnum 1 z0 50
Vdummy dummy 0 dc 0 ac 1 portnum 2 z0 50
.control
sp dec 20 1e8 1e11
let ctot = imag(y_1_1) / (2 * pi * frequency)
print frequency[0] real(y_1_1)[0] ctot[0]
quit
.endc
.end
```

The network needs no kit section. Place it as `X1 COLLECTOR SUBSTRATE npn13g2_nx1_network`. Another Nx stops ngspice on `Rnx_must_be_N` (test table-5.4).

### The admittance table

The table is the network view's Y(f, V), not the device's basis B (see "The network view"), as a CSV file. Its `#` lines name the model, the run, the unit of every column, the interpolation rule and the grid. The first other line names the columns, and a row follows for each grid point.

| Column | Unit | Contents |
|---|---|---|
| vsc_v | V | the bias Vsc, from the most negative bias to 0 |
| freq_hz | Hz | the frequency, in ascending order at each bias |
| re_y_s | S | Re(Y) |
| im_y_s | S | Im(Y) |
| c_f | F | Im(Y)/ω |

A back end interpolates linearly in vsc_v and in log10(freq_hz), on re_y_s and on c_f separately, takes Im(Y) as c_f·2πf and never extrapolates. In Tcl the package's reader and lookup do this. The reader refuses a missing column, a repeated point, NaN, a word and an axis out of order, and the lookup refuses a point outside the grid.

```tcl
package require subrix
set table [::subrix::table::read_csv build/models/typ/npn13g2_nx1_table.csv]
lassign [::subrix::table::lookup $table -1.1 2.5e9] re_y im_y c
puts "Re(Y) $re_y S, Im(Y) $im_y S, Im(Y)/omega $c F"
```

Run it from the top of the repository as `TCLLIBPATH=lib tclsh lookup.tcl`. In another language, find the intervals [V0, V1] and [f0, f1] that hold the point, take t = (V − V0)/(V1 − V0) and u = log10(f/f0)/log10(f1/f0), and weight the four corner values by (1 − t)(1 − u), (1 − t)u, t(1 − u) and tu.

`write_table` starts from the bench's 11 biases and 61 frequencies, or from `-vsc` and `-freq`. It checks the rule against the network formula at the midpoint of every interval along each axis and at the centre of every cell, within a tenth of the playback bound: 0.5 % or 0.01 fF on Im(Y)/ω and 0.5 % or 0.1 µS on Re(Y), whichever is larger. An interval whose midpoint misses is split, and a cell whose centre alone misses has both its intervals split, until every midpoint holds. A grid past 4096 points is an error. The report's section "Network and table" gives each model's grid and worst midpoint ratio.

`check_table` reads each table back from its file and runs the network view in `decks/network_sp.sp` at every point, one single-frequency sp analysis each. `table_sim_err_pct` is the worst relative error of re_y_s, im_y_s and c_f over the configured library, 0.1 GHz at Nx = 1 included. Reading the file that a back end reads, the check also sees a column in the wrong unit (section 5, "Planted faults"). A table that lacks a point of its starting grid is not judged, and the figure stays unprinted (test commands-15.7).

### params.csv

The file starts with a title line and a header row. Each library model has one row in SI units, with 15 significant digits.

| Column | Meaning |
|---|---|
| model, corner, nx, temperature_c | which model |
| Rcx_ohm | Rcx read from the card |
| cjs_card, cjs_extracted | and likewise for vds, zs, Rsu, Csu and Cscp, the card's value and the extracted one |

### The report

| Section | Contents |
|---|---|
| Run | the commit and command of the run, device, corner, temperature, fitted and unseen biases, library, models left out, largest cold current |
| Figures | every figure that the run printed |
| PR flags | for every model and bias, the frequencies where basis A and basis B have a negative real part |
| Compliance | for every model and bias, the points of basis B that the compliance flag marks, or why it could not judge them |
| Card comparison | the card's value, the last cycle's value (column method), the settled value (column extracted) and the error in % |
| Cycle log | how each model's cycles and settling ended, its misfit, and every cycle and settling step |
| Playback | each model's worst ratio of Im(Y)/ω and of Re(Y) in the gated band and the report band, with its point |
| Network and table | each model's network view, its table's grid after refinement, the worst midpoint ratio and the worst error of the table against ngspice |
| Run time | the table of the run-time bench |

The scaling report holds a Run section with the commit, command, geometries, condition number and `heldout_ratio`, a Figures section, and the drawn geometry, the split at each bias, the coefficient laws, every held-out prediction and the lines of Rsu and Csu in Nx. After a leaky cold bench the report holds only the Run section and a Leakage section, and a model that stopped shows "not extracted" with its reason.

### The results page

`make results` writes `doc/results.md` from the reports `build/report/CORNER.md` and `build/report/scale.CORNER.md` of the corners of `CORNERS`, typ, bcs and wcs by default. Run it after `make models`. It refuses a report of a run on a tree with uncommitted changes, reports of different commits and a corner without its reports, so the whole page comes from one committed tree.

| Part | Contents |
|---|---|
| Runs | the commit and command of each corner's run |
| Sign-off figures | every figure of the extraction, one column a corner |
| Models | for each corner, each model's worst card error, cycles, settling, misfit, and playback Im and Re ratios |
| Flags | the counts of PR flags of bases A and B and of compliance flags |
| Geometry scaling | the split, its laws and `heldout_ratio` of each corner |
| Run time | the run times of each corner's run |

## 4. The method

The relations behind the method are derived in the document "Exact relations of the substrate network", `doc/derivations.md` in this repository. It gives the network admittance, the exact imaginary-part and real-part relations, the line of Ctot against τjs, the linear form of the corrected regression, and the PR flag on the paper's T-to-Π example.

### The cold bench

The deck template `decks/cold_sp.sp` places the device, or a written view, with the collector on port 1 and the base on port 2, both 50 Ω ports, and the emitter and substrate at 0 V. Vbe is 0 and the collector carries +|Vsc|.

| Step | What the deck does |
|---|---|
| 1 | sets `.option gmin=1e-20`, because the default of 1e-12 S is 0.55 % of Re(Y) at 0.1 GHz and Nx = 1, and `numdgt=15` |
| 2 | runs an `op` at each bias in sweep order and records the larger of the collector and base currents |
| 3 | stops at the first bias whose current exceeds 1 nA, and otherwise runs `sp dec 20 1e8 1e11` at each bias and writes y11, y12, y21 and y22 |

A stopped sweep is a measurement. The flow prints `cold_leak_na`, extracts nothing and exits with status 0, so that the cold_leak row can judge it.

ngspice 45 exits with status 0 after most errors, so Subrix also reads every run's log, and a line that reports an error, a failed solution or a singular matrix voids the run. The one exception is the gmin stepping rule. At hbt_bcs one step of ngspice's dynamic gmin stepping meets a singular matrix at the internal base node before the stepping completes. A "singular matrix" warning is therefore accepted only inside a block from `Note: Starting dynamic gmin stepping` to `Note: Dynamic gmin stepping completed` with no other warning in it, and the operating point is judged by its result (tests deck-6.3 to deck-6.7). The test deck-6.13 runs Nx = 1 to 10 at every corner at −40, 27 and 125 °C and accepts every run but two at 125 °C.

### The grid

| Grid | Values | Use |
|---|---|---|
| Frequency | 0.1 to 100 GHz, 20 points a decade, 61 points | the 31 even points are fitted, the 30 odd points never are |
| Bias | Vsc = 0 to −2.5 V in 0.25 V steps | 0, −0.5, ... −2.5 V are fitted, the 5 biases between them are unseen |
| Playback band | odd frequencies up to 50 GHz at the unseen biases, 135 points a model | gated |
| Report band | all 61 frequencies at the unseen biases | reported only |

The extraction sees only the fitted points, and the playback judges only points that the extraction never saw.

### Cycle 1, the plain regressions

1. For each fitted bias, Subrix fits the line Im(Y)/ω = Ctot − τjs·Re(Y) over the lumped branch, the longest run of fitted points from 0.1 GHz whose residuals stay within 0.2 % of Ctot, with at least 6 points and a positive Ctot. Without such a run the model stops.
2. It regresses Ctot against τjs over the fitted biases. The slope is 1/Rsux and the intercept is Cz, and Rsu = Rsux − Rcx.
3. It searches Cscp between 0 and 0.999 times the least Ctot, on a grid of 24 cells whose local minima Brent's method of tcllib's math::optimize refines. The bracket stops short of the least Ctot because the junction law has no logarithm at zero junction capacitance.
4. For each candidate, Csu = (Cscp − Cz)·Rsux/Rsu and Cjs(V) = Ctot(V) − Cscp, and the junction law is fitted to Cjs(V) by a search of vds from 0.01 V to 20 V with a linear fit of log Cjs inside.
5. The candidate wins whose network admittance best fits the fitted points, by squared relative errors of Re(Y) and Im(Y). A non-physical candidate is refused however closely it fits.

### The correction term

The plain line holds only at low frequency. The exact relation carries a correction term, and with k = Rcx·Rsu·Csu and c = Cscp it becomes linear in Ctot and τjs ("Exact relations of the substrate network", sections 2 and 5). Each cycle after the first fits it at each bias in place of the plain line.

```text
y + k c u = Ctot (1 + k u) - tau_js x,    y = Im(Y)/w,  x = Re(Y),  u = w^2 (y - c)
```

The product Rsu·Csu = Rsux·(c − Cz) comes out of the regressions that depend on it through k, so for each Cscp candidate a secant iteration of at most 40 steps solves for the product that reproduces itself. Plain substitution oscillated and settled at a wrong point in a probe run during development. The lumped branch of each bias is chosen once a cycle with the previous correction and held for every candidate, because a branch chosen on every pass would hide the error of the correction.

### The correction cycles

Basis B also carries the base–collector loss and the coupling at node bp, which the network does not describe. After each cycle, Subrix puts the cycle's parameters into a patched copy of the kit card, runs the cold bench on it at the fitted biases and subtracts the residual Δ = Bsim − Ynet from the kit's data before the next cycle.

| Rule | Value |
|---|---|
| Cycles | at least 2, at most 6 |
| Converged | every parameter moves less than 0.1 %, Cscp measured against Ctot at 0 V |
| Non-physical, which stops the model | Rsux ≤ 0, Rsu ≤ 0, Csu ≤ 0, zs outside (0, 1), vds outside [0.1 V, 2 V] |

A model that turns non-physical is not written. The least Rsux of any cycle or settling step of any model is the figure `rsux_min_ohm`, because a negative substrate resistance is the failure that the method exists to avoid. Cycles that reach 6 without converging go on to the settling stage, and the log says `cycles exhausted at 6` (test substrate-9.1).

### The settling stage

The substitution cycles can converge to a wrong parameter set at Nx = 1. In the `make models` run on a clean clone of commit f0a0225 they stopped as converged at typ at Rsu 2796 Ω against the card's 401 Ω. Node bp couples the network to cjep and rbx through Rcx, 74 Ω at Nx = 1, so Δ depends strongly on the parameters and the fixed point is not unique. The settling stage therefore takes Gauss–Newton steps on the full model.

| Item | Value |
|---|---|
| Unknowns | log Rsu, log Csu and Cscp/Ctot(0 V), with cjs, vds and zs refitted to Ctot(V) − Cscp at every step |
| Cost | squared relative errors of the full model against the kit's basis B at the fitted points |
| Jacobian | one extra cold run for each unknown at a step of 1e-4 |
| Step | scaled down to 1 at most, halved at most 6 times while it raises the cost |
| Stop | every parameter moves less than 0.1 %, or 8 steps |

A stage that ends without meeting its stop rule keeps its last accepted set, and the cycle log says `unsettled` or `stalled`.

Re(Y) scatters by up to 1e-17 S from one trial card to the next, and below about 3 MHz the Jacobian step takes that for slope. On the tree of commit 850a271 a bench from 1 MHz ended unsettled with card_params at 57.87 %. A step of 1e-2 cured that, but in `make models` on a clean clone of commit 0b90a87 one of its trial cards failed gmin stepping at bcs. The step stays at 1e-4, and these runs of Nx = 1 to 10 on copies of commit ac660c9 set the lowest start of 10 MHz.

| Start | typ | bcs | wcs |
|---|---|---|---|
| 10 MHz | card within 0.101 % | within 0.0278 % | within 0.0453 % |
| 5 MHz | within 0.119 % | within 0.0532 % | stopped on a singular matrix outside gmin stepping at Nx = 1 |
| 2.5 MHz | within 0.109 % | within 0.288 % | stopped in the same way |

### The compliance flag

A lumped substrate gives a compliance curve, Im(Y)/ω against Re(Y), that is a line at low frequency and ends where both axes saturate. A distributed substrate continues as a hyperbola, Im(Y)/ω ∝ 1/Re(Y), while Re(Y) keeps rising. The flag marks the points where basis B looks distributed, so that you do not trust a lumped network there. It takes two local derivatives in logarithms at each of the 61 frequencies of every bias.

| Quantity | Definition | Flagged when |
|---|---|---|
| slope | d ln(Im(Y)/ω) / d ln Re(Y) | below −0.9 |
| rise | d ln Re(Y) / d ln f | above 0.33 |

A point is flagged only when both hold, because a lumped network also steepens where Re(Y) saturates. A point with a non-positive Re(Y) or Im(Y) leaves the basis not judged in `char_substrate` and stops `check_compliance`.

The thresholds come from the sign-off bench `compliance` (`bin/subrix flows/compliance.tcl CORNER`) at every corner. The slope threshold lies between the ladder's shallowest slope above 3·fb, −0.955, and the kit's steepest, −0.582 at wcs. The card network is steeper than −0.9 at four points at wcs, so the rise threshold lies midway between their greatest rise, 0.260, and the ladder's least rise above 3·fb, 0.404.

The distributed line is a uniform RC ladder with an open far end, generated from `decks/ladder_sp.sp`, whose T sections follow the line within 8e-4 at 64 sections (test ladder-5.10). The case of record, N = 64, r = 2 kΩ and c = 20 fF, has fb = 3/(2π·r·c) = 11.94 GHz, and its deck `tests/cases/ladder/ladder_n64.sp` is checked by hand (tests ladder-5.1 to 5.5). `check_compliance` counts the ladder points above 3·fb left unflagged, those below fb/3 flagged, and every flagged point of the kit's lumped branch, as basis B and as the card network, into `ladder_misflagged`. The results page counts the flagged points of every corner.

### Geometry scaling

The scaling step asks whether one area term and one perimeter term describe Ctot across the kit's Nx = 1 to 10, as the paper's matrix–vector split does, whatever the library holds. The junction lies inside the substrate-tie ring of the kit's PCell, whose outline on TRANS (26/0) is 5.31 µm high and 4.90 µm wide at Nx = 1, growing by 1.85 µm an emitter. `lib/subrix/geometry.tcl` gives A = 16.1955 + 9.8235·Nx µm² and P = 16.72 + 3.70·Nx µm. The test geometry-1.1 draws the PCell with the kit's code in KLayout (`tests/geometry/draw_trans.py`) and checks both to 1e-9.

`char_scaling DEVICE -fit {1 2 4 6 8 10} -predict {3 5 7 9}` works on the results of `char_substrate`.

1. It forms G with one row [A P] per fitted geometry and stops when its condition number is above 1e8. The kit's is 20.67.
2. At each bias it solves Ctot(V) = cjs_a·A + cjs_p·P by least squares over the fitted models' junction laws.
3. It predicts every held-out geometry at every unseen bias against the kit's Ctot, Im(Y)/ω of basis B at 0.1 GHz. The bound is 5 % or 0.1 fF, whichever is larger, and the worst ratio is `heldout_ratio`.
4. It fits a junction law to a coefficient only when the coefficient is positive at every fitted bias, and lines of Rsu and Csu in Nx for information.

A split that cannot run, after leakage or a stopped or missing model, prints `heldout_ratio has no value` with the reason, so the row scale_heldout fails, and the flow exits with status 0 so that every other figure reaches its row.

The card's cjcp grows as (Nx/4)^0.8, not as area plus perimeter, so the split is a straight line through a curve, cjs_p comes out negative and the held-out error is largest at Nx = 3. Exchanging A and P leaves the prediction unchanged. `tests/split_check.tcl` therefore runs the split on six rectangles of known coefficients, prints `split_coefficient_error` and fails above 1e-6. The results page gives the split and `heldout_ratio` of every corner.

## 5. Playback, sign-off and the pending list

### Playback

`write_device` runs the cold bench on each written view at the five unseen biases and compares its basis B with the kit device's at the odd frequencies up to 50 GHz. The bound of Im(Y)/ω is 5 % of the kit's value or 0.1 fF, and that of Re(Y) 5 % or 1 µS, whichever is larger. The figures are the worst ratios of error to bound over the configured library, `[vars] geometries` in `signoff/subrix.toml`.

Every view is played back in `build/work/CORNER/views/` first. A library view whose card check misses 5 % or whose playback ratio exceeds 1 goes to the left-out folder, and the flow prints a line for it, as in test commands-17.4.

```text
subrix: npn13g2_nx10: left out of the library folder, card_params 30 % on Csu against 5 %, ratio 6, playback_im ratio 3.229, playback_re ratio 5.567; its view is BUILD/work/typ/left_out/npn13g2_nx10_device.sp
```

The figures still cover that model, so its rows fail until it is mended or taken out of the library with a `model:` row. A library model that was not written leaves the playback figures and card_params unprinted, so their rows fail. Below 20 µS the 1 µS floor governs Re(Y). In the `make models` run on a clean clone of commit f0a0225 it did at 125 of the 135 gated points at Nx = 1, so a large low-band error in Re(Y) could pass the playback alone. The card_params row, which holds the extraction to the card, closes that gap.

### The sign-off rows

`signoff run signoff/subrix.toml` runs the flows at typ, bcs and wcs and judges every row at every corner, and only `SIGNOFF PASS` is signed off. The specification's limits and corners stand in `signoff/subrix.limits.toml` and `signoff/subrix.corners.toml`, copies of the project's lock that you never edit. The results page gives the figures of every corner.

| Row | Figure | Limit |
|---|---|---|
| cold_leak | extract.cold_leak_na, the largest DC current of the cold bench | at most 1 nA |
| ctot_card | extract.ctot_card_err_pct, Ctot at 0.1 GHz and 0 V against the card's cjcp | at most 1 % |
| rsux_positive | extract.rsux_min_ohm, the least Rsux of any cycle or settling step | at least 0 Ω |
| card_params | extract.card_param_err_pct, cjs, vds, zs, Rsu, Csu against the card and Cscp against Ctot at 0 V | at most 5 % |
| playback_im, playback_re | extract.playback_im_ratio, extract.playback_re_ratio | at most 1 |
| model_misfit | extract.model_misfit_rms, the full model's worst rms relative error at the fitted points | at most 0.05 |
| nx_guard | extract.nx_guard_misses, library views that ngspice ran with a wrong Nx | at most 0 |
| ladder | compliance.ladder_misflagged | at most 0 |
| table_sim | extract.table_sim_err_pct, the worst relative error of each library table against ngspice runs of its network view | at most 0.1 % |
| scale_heldout | extract.heldout_ratio | at most 1 |

The card rows use the card at the corner's own multipliers, such as `vbic_cjcp` = 0.89 at bcs (tests kit-7.7, kit-3.19 and kit-7.6). For nx_guard, `write_device` runs each library view once with a wrong Nx in `decks/nx_guard.sp`, and a run that does not stop on the guard is a miss. The model_misfit row reads the last simulated set even of a model that stopped later. The four tie rows of the design (Subrix architecture, section Sign-off) are not configured, and they stand on the pending list.

### Planted faults

Each fault is a patch under `tests/faults/` that `signoff` applies to a copy of the project, and its row must fail by a value, not by a missing figure, at every corner. In the `.ci/run` of a clean clone of commit e5e9d86 the sign-off caught the six row faults by value at all three corners and the command fault by its command, and ended with `SIGNOFF PASS`. The table gives the values at typ.

| Patch | Must fail | Value at typ |
|---|---|---|
| forward_bias.patch, bias sign flipped | cold_leak | 930.656 nA |
| basis_y11_plus_y12.patch, basis A restored | rsux_positive | −1659.38 Ω |
| omega_as_f.patch, ω replaced by f | ctot_card | 528.317 % |
| pf_for_ff.patch, fF written as pF | model_misfit | 30890.4 |
| nx_guard_removed.patch, no Nx guard | nx_guard | 10 |
| table_c_f_holds_im_y.patch, Im(Y) in the c_f column | table_sim | 6.28319e+13 %, which is ω at 100 GHz in % |
| area_perimeter_swapped.patch, A and P exchanged | the command `tclsh tests/split_check.tcl` | exit status 1, `split coefficient error above 1e-6` |

By hand, the script printed `split_coefficient_error = 3.44169e-15` on a clean copy and 2.66667 with that patch applied.

### The independent fit

`make fit`, which `make check` runs, checks the Tcl regressions against an independent fit in Python with numpy and lmfit. `tests/independent_fit.py` reads the committed case `tests/cases/independent_fit/npn13g2_nx10_typ.csv`, raw basis B at Nx = 10 and typ, chooses the lumped branches and fits the lines and the junction law with its own code. It then runs `tests/independent_fit.tcl` and requires the same branches and the other 25 figures within 1 % of each other. It checks itself first on values 0.99 % and 1.01 % apart in both orders and on a garbled case. In the `make fit` step of a `make check` run on this machine the worst difference was 4.96e-07 %.

### The pending list

`signoff/pending` lists everything that is not done, one key and a reason a line. `make check` prints it, no release is cut while it holds a row, and `make check` fails when an accuracy row stands on it.

| Key | Meaning |
|---|---|
| `unbuilt:PART` | a part of the design not built yet, such as `unbuilt:temperature_corners` |
| `test:NAME` | a failing test case kept as a listed miss |
| `model:DEVICE_nxN_CORNER` | a model taken out of the library, with its worst ratio and point |

The three listed misses are `test:kit-8.10`, where ngspice moves Y12 by 7.8e-16 relative when Cscp is added, `test:regress-1.3`, a square least-squares system that the code accepts, and `test:substrate-2.2`, Cscp to 1e-4 where the settling stops at 0.1 % of Ctot. A model on the list leaves `[vars] geometries` in the same commit. It is still extracted and reported as left out and counts in `rsux_min_ohm`, and `make check` re-measures it with `flows/left_out.tcl`. This release has no `model:` row.

## 6. Limits and known weaknesses

- The release characterises at 27 °C only, because the back-mapping of cjcp and ps through VBIC's temperature equations is not built (`unbuilt:temperature_corners`). `write_device` refuses any other temperature, but a written view carries no temperature guard and runs at any `.temp` with its 27 °C values.
- At 125 °C the log check refuses the cold bench of hbt_bcs at Nx = 6 and 7, and the largest current of the other runs reaches 0.465 nA, nearly half the leak limit (test deck-6.13). Both wait with the temperature corners.
- At wcs and Nx = 1 the correction cycles do not converge, and only the settling stage brings the model to the card. At bcs and wcs the settling of Nx = 1 ends stalled.
- Between the ends of the range the cycles often end exhausted and some settling stages stalled at every corner. Such a model is still written when its card check and playback hold, so read the cycle log, or the results page, before you use it.
- `read_corner_section` compares section names as written, so a header that loads `HBT_BCS` is refused although ngspice would read it.
- ngspice reports a wrong Nx as "unknown parameter (inf)" on `r.x1.rnx_must_be_N`, and only the element's name gives the cause. The guard's reliance on an instance overriding `.param` was measured with ngspice 45 and the kit's `.spiceinit` only.
- The corner guard cannot tell two sections whose multipliers are all equal, such as `hbt_typ` and `hbt_typ_mismatch`, so a Monte Carlo run draws no mismatch for a view, and ngspice names only the guard element. The view guards Nx, le and El, not Ny and we, which no card of the kit reads.
- `bin/subrix` checks only the top level of a flow before it runs, so a command name made by substitution, a misspelled command inside a `proc` or `if` body, and a syntax error inside one word are found only when they run.
- The compliance thresholds hold on 0.1 to 100 GHz only. Beyond it the card network at typ and Nx = 1 is flagged from 1.58 to 3.16 THz (test compliance-3.4). The slope margin to the ladder is 0.055, so a ladder with a shallower approach to −1 could be missed near 80 GHz.
- The log check trusts a completed gmin stepping block. A homotopy that completes on a wrong solution under the leak limit passes it, and only the extraction and playback would see the data.
- A trial card can meet a singular matrix outside gmin stepping and stop the whole run. It was seen at wcs and Nx = 1 from 2.5 and 5 MHz and at bcs from 0.1 GHz with a settling step of 1e-2, and any change of the method's path may meet it at the standard band.
- The Tcl half of the independent fit accepts a case with one frequency left out at every bias. On the committed case the lumped branch at −0.5 V is a close call, 0.196 % of Ctot against the rule's 0.2 %.
- A model's Tcl time can exceed its ngspice time, against the plan's budget of at most 1. The results page gives the worst ratio of each corner, and nothing gates on it.
- The area and perimeter split is a straight line in Nx through the card's (Nx/4)^0.8. It missed the fitted Nx = 1 by 14.5 % at 0 V at every corner in the `make models` run on a clean clone of commit f0a0225, which the held-out row does not judge, so do not use cjs_a and cjs_p below Nx = 2. The TRANS formulas hold for the PCell's default parameters only.
- The extraction flow always extracts Nx = 1 to 10 for the split, whatever the library holds.
- Two `bin/corners` runs of the same flow and corner in one folder write the same log, so one may print the other's output.
- The held-out reference, the kit's Im(Y)/ω at 0.1 GHz, stands for Ctot only as closely as the ctot_card figures of the results page.
- The round-off, optimiser and substrate-port studies, the CML tie, the MOS junctions, the report's error histograms and the tie fault are not built. Each stands on `signoff/pending` beside the three listed misses.
- The table check compares the table with the network view, both written from the same values, so it proves the writers and the rule, not the fit, which the card rows and the device view's playback judge. Played back against the kit, the network view and the table fail the Re(Y) bound above a few GHz (section 3, "The network view").
- The network view's Nx guard is tested once (test table-5.4). The nx_guard row runs only the device views.

