# Subrix user guide

Subrix fits the collector–substrate network of the IHP SG13G2 npn13G2 to ngspice cold-mode runs of the kit's own device and writes a device view for your timing decks. This guide starts with the network and how it sits in the kit's card. It then shows how you run the tool, what it writes, how the method works, why its relations hold, how the results are judged, what this release measured and where its limits lie.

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

The kit's npn13G2 is a VBIC card (level 9) inside a subcircuit with the ports c, b, e and bn. Its substrate elements map onto the network as shown below. The laws are those of `sg13g2_hbt_mod.lib` and the values are those of the typical corner at 27 °C, as Subrix read them in its own run (section 7).

| Network element | Kit element | Law in the card | Nx = 1 | Nx = 10 |
|---|---|---|---|---|
| Cjs(V): cjs, vds, zs | VBIC cjcp, ps, ms | 4.56 fF·(Nx/4)^0.8·vbic_cjcp, 0.46 V, 0.23 | 1.50424 fF | 9.49111 fF |
| Rsu | subcircuit Rsub plus VBIC rs | 300 Ω + 100 Ω·Nx, plus 1 Ω | 401 Ω | 1301 Ω |
| Csu | subcircuit Csub | 23 fF − 1.5 fF·Nx | 21.5 fF | 8 fF |
| Cscp | none (added by Subrix between c and bn) | | 0 | 0 |
| Rcx | VBIC rcx plus rbp | (13 Ω·vbic_rcx + 5.5 Ω)·4/Nx | 74 Ω | 7.4 Ω |

Rcx is read from the card and never fitted. The junction sits at the VBIC parasitic-base node bp, which also carries the parasitic base–emitter junction cjep. That junction reaches the base through rbx, so inside the card the network is coupled to the base. The coupling matters for the method (section 4). The card's values are never used by the fit. They appear in the report beside the extracted ones, and the card_params row holds the extraction to them.

### Bases A and B

The network admittance Y is taken from the two-port of the cold transistor, with the collector as port 1 and the base as port 2. Two bases are formed at every bias.

| Basis | Formula | Use |
|---|---|---|
| A | y11 + y12 | the conventional basis, computed for the PR flags and the report only |
| B | y11 + j·Im(y12) | the basis that the method fits |

Basis A adds y12 to cancel the base–collector capacitance, which assumes that the cold transistor is a pure Π network. It is not. The transfer admittance y12 need not be positive real, so its real part can drive the real part of basis A below zero, and no passive network has a negative conductance at a port. Basis B keeps the imaginary part of y12, so the capacitance is cancelled as before, and takes its real part from y11 alone. y11 is a driving-point admittance, so basis B stays positive real (paper, section A new basis function, and section 5 below).

On the kit the difference is measured. In the `make models` run of section 7, basis A turns negative at Nx = 10 above 70.8 to 89.1 GHz at every bias, and basis B never does. At Nx = 1 neither basis turns negative up to 100 GHz, but a fit to basis A still fails there, because the first regression gives a negative Rsux (the basis_y11_plus_y12 fault in section 6).

## 2. Running it

### The two make commands

You need the ihp-sg13g2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 and the `signoff` command on your path. `make` installs Tcl and tcllib from Debian when they are missing.

| Command | What it does |
|---|---|
| `make models` | characterises npn13G2 at Nx = 1 to 10 at the HBT corners typ, bcs and wcs, one flow a corner side by side, and writes `build/models/CORNER/` and `build/report/CORNER.md` for each. The same flow splits Ctot into area and perimeter terms and writes `build/report/scale.CORNER.md` |
| `make check` | runs the unit tests and the independent Python fit, prints `signoff/pending` and refuses an accuracy row on it, re-measures any model left out of the library, and ends with `signoff run signoff/subrix.toml` |
| `make bench` | extracts Nx = 1 and Nx = 10 at typ in the fresh build folder `build/bench` and prints the run time table of section 2, "The run-time bench". It gates nothing |

Both commands first run `make setup`. It installs Tcl, tcllib, tcllib's compiled accelerators (tcllib-critcl) and python3-venv from Debian when they are missing, creates the virtual environment `build/venv` and installs the pinned numpy and lmfit of `tests/python-requirements.txt` into it from PyPI. The packages are installed again only when that file changes.

`make models` runs `bin/corners flows/extract.tcl typ bcs wcs`. That script starts `bin/subrix flows/extract.tcl CORNER` for every corner at once and writes each flow's output to `build/log/extract.CORNER.txt`. As each flow ends, it prints the flow's log with the corner before every line, such as `[bcs] cold_leak_na = 6.96179e-05`. It exits with status 1 when any flow fails. Without `JOBS`, each flow gets `nproc` divided by the number of corners as its cap, and at least 1. Set `CORNERS` to narrow the list, as in `make models CORNERS=bcs`. `make left-out` takes the same variable. `bin/corners` refuses an empty corner list, a corner named twice and a build folder that it cannot write, each before any flow starts. It removes the logs of the named corners first, and a flow that leaves no log fails the run rather than showing an old one. The README gives the process count of `make models` and of the flows that `signoff` runs.

`make models` took 35 s on a clean clone of commit ac660c9 with an empty HOME, on this machine's 8 cores, with the three corners side by side and 2 processes each. That time includes `make setup`, which created `build/venv` and installed its packages, and the split of each corner. `.ci/run`, which runs `make check` with an empty HOME, took 7 min 11 s on a clean clone of commit ac660c9 on all 8 cores. The sign-off's spec check took 70 s of that and its fault check 264 s. On a clean clone of commit 4c175bc held to 2 cores with `taskset -c 0,1`, it took 12 min 45 s, when the scale bench still extracted every model a second time.

### A flow file

You drive Subrix with a flow file, which is a Tcl script that calls the commands below. `bin/subrix FLOW.tcl` runs it from the top of the repository. The shipped flow `flows/extract.tcl` reads the configured library from `signoff/subrix.toml`. With the library of this release, Nx 1 to 10, it amounts to the following.

```tcl
set_var kit ihp-sg13g2
set_var corner typ
set_var temperature 27
define_device npn13g2 -subckt npn13G2 -geometry {Nx {1 2 3 4 5 6 7 8 9 10}}
define_bench cold -vbe 0 -vsc {0 -0.25 -0.5 -0.75 -1.0 -1.25 -1.5 -1.75 -2.0 -2.25 -2.5} \
    -fstart 1e8 -fstop 1e11 -ppd 20
char_substrate npn13g2 -bench cold -basis y11_jimy12 -also {1 2 3 4 5 6 7 8 9 10}
write_device npn13g2 build/models
report_substrate npn13g2 build/report
char_scaling npn13g2 -fit {1 2 4 6 8 10} -predict {3 5 7 9}
report_scaling npn13g2 build/report
```

`-also` extracts the geometries of the kit's range that the configured library leaves out, because the split of section 4, "Geometry scaling", always fits and predicts all ten. Their views go to the left-out folder, and no figure of the library's rows reads them. A split that cannot run, because a model stopped or the cold bench found leakage, prints `heldout_ratio has no value` with the reason and writes the reason into `scale.CORNER.md`. The flow still prints every other figure and exits with status 0, so that each row gets the value that the run measured.

The flow takes its corner from its command line, as in `bin/subrix flows/extract.tcl bcs`, and runs at typ without one. When `signoff` runs the flow, it takes the header, netlist, corner and temperature from `SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_CORNER` and `SIGNOFF_TEMP`, and a corner on the command line must then be the same one. The header must load the corner's own section of `cornerHBT.lib` and set the run temperature with `.temp`. A header without `.temp` stands for 27 °C, which is ngspice's default. So a header of hbt_typ given to a run at bcs stops the flow, and so does one of hbt_bcs given to a run at typ.

| Refusal | Message |
|---|---|
| an unknown corner | `subrix: flows/extract.tcl line 17: unknown corner 'nokit_corner' (known corners: typ, bcs, wcs)` |
| a header of another corner | `subrix: header HEADER loads section hbt_typ, but corner bcs is hbt_bcs` |
| a header at another temperature | `subrix: header HEADER simulates at 27.5 C, but the run temperature is 27 C` |
| a corner other than signoff's | `subrix: the command line names corner 'typ', but signoff runs corner 'bcs'` |

Every command prints what it runs and what it found on lines that start with `subrix:`. Measured figures go out as `name = value` lines, which `signoff` reads. A figure is printed once, and a second value under the same name is an error. `bin/subrix` exits with status 0 when the flow completes, with 1 when a command fails (the message goes to standard error) and with 2 when the flow file does not exist.

`bin/subrix` reads the whole flow before it runs any of it. Every top-level command must be complete, so an unclosed brace, bracket or quote on the last line stops the flow before the first simulation. Every top-level command must also call a command that exists or a `proc` defined earlier in the flow, so a misspelled `write_devise` is found at once. An error that a command raises while the flow runs names the flow file, the line where that command starts and the command that you called. This is the line that the shipped flow printed with `-fstart 1e9 -fstop 1e8` in its `define_bench`.

```text
subrix: flows/extract.tcl line 22: define_bench cold: -fstop 1e8 Hz is not above -fstart 1e9 Hz
```

A `return` at the top level ends the flow early with status 0, as it does in a sourced script.

### The commands

| Command | Options | What it does |
|---|---|---|
| `set_var NAME VALUE` | one name and one value | sets a run variable and prints `set NAME to 'VALUE'` |
| `define_device NAME -subckt SUBCKT -geometry {Nx {VALUES}}` | both options required | reads the subcircuit from the corner's model files, takes its geometry range from the card and records its geometries |
| `define_bench NAME -vbe 0 -vsc {VALUES} [-fstart 1e8] [-fstop 1e11] [-ppd 20]` | `-vbe` and `-vsc` required | checks the biases and the sweep, and records a cold bench |
| `char_substrate DEVICE -bench NAME [-basis y11_jimy12] [-also {NX...}]` | `-bench` required | runs the kit's cold bench, extracts each model in a worker of its own and prints the extraction figures. `-also` extracts further geometries outside the library |
| `write_device DEVICE FOLDER` | none | writes the device views, plays them back, puts each passing library view and `params.csv` into `FOLDER/CORNER` and every other view into the left-out folder, and prints the playback figures |
| `report_substrate DEVICE FOLDER` | none | writes the report `FOLDER/CORNER.md` |
| `report_run_time DEVICE` | none | prints the run time section of the report, which `make bench` shows |
| `check_compliance DEVICE -bench NAME -sections N -r R -c C` | all required | runs an RC ladder of N sections with total r and c and the kit device at every geometry, judges the compliance flag on both and prints `ladder_misflagged` (section 4) |
| `char_scaling DEVICE -fit {NX...} -predict {NX...}` | both required | splits Ctot of the fitted geometries into area and perimeter terms at every bias, predicts the others at the unseen biases and prints `heldout_ratio` (section 4) |
| `report_scaling DEVICE FOLDER` | none | writes the scaling report `FOLDER/scale.CORNER.md` |

`set_var` knows the variables below. Any other name is an error that lists the known ones.

| Variable | Default | Checked |
|---|---|---|
| kit | ihp-sg13g2 | the kit must be installed under `$PDK_ROOT` with its HBT corner file |
| corner | typ | typ, bcs or wcs, which map onto the sections hbt_typ, hbt_bcs and hbt_wcs |
| temperature | 27 | 27 °C only in this release, written as any number equal to 27 |
| build | build | the folder for the cache, the run folders and scratch files |
| header | empty | a file. It must load exactly one section of the kit's `cornerHBT.lib`, the one of the corner |
| netlist | `cells/npn13g2_dut.sp` | a file |
| cell | npn13g2_dut | the wrapper subcircuit whose parameter nx selects Nx |
| jobs | empty | a positive integer, the most processes that the run keeps busy at once, ngspice runs and model workers together (empty means `nproc`) |
| pending | `signoff/pending` | a file, read for the models left out of the library |

The commands refuse wrong input with a message that names the command, the option and the value. A message raised deep inside a step gets the command that you called in front of it. The table lists the refusals that you will meet most.

| Command | Refused | Message |
|---|---|---|
| `set_var corner xyz` | unknown corner | `subrix: set_var: unknown corner 'xyz' (known corners: typ, bcs, wcs)` |
| `set_var kit nokit` | kit not installed | `subrix: set_var: kit 'nokit' is not installed under /opt/pdk (installed kits with an HBT corner file: ihp-sg13g2)` |
| `set_var temperature 85` | any temperature but 27 °C | `subrix: set_var temperature: this release characterises at 27 C only, got 85 C (...)` |
| `define_device` | Nx outside the range that the card states, not an integer, repeated, or an empty list | `subrix: define_device npn13g2l: Nx 5 is outside the range 1 to 4 that the card of npn13G2l states` |
| `define_device` | a subcircuit without four ports | `subrix: define_device npn13g2t: subcircuit npn13G2_5t has the ports 'c b e bn t', but the cold bench places four ports c, b, e and bn` |
| `define_bench` | a Vbe other than 0 | `subrix: define_bench cold: the cold bench runs at Vbe = 0 only, got 0.1` |
| `define_bench` | an even count of biases, or fewer than 5 | `subrix: define_bench cold: -vsc needs an odd count of 5 or more biases (fitted and unseen alternate), got 4` |
| `define_bench` | a positive Vsc | `subrix: define_bench cold: Vsc '0.5' is not a reverse bias (0 V or below)` |
| `define_bench` | a bias given twice | `subrix: define_bench cold: Vsc -0.50 V appears twice in -vsc` |
| `define_bench` | `-fstop` at or below `-fstart` | `subrix: define_bench cold: -fstop 1e8 Hz is not above -fstart 1e9 Hz` |
| `define_bench` | `-ppd` that is not a positive whole number | `subrix: define_bench cold: -ppd '0' is not a positive whole number of points a decade` |
| `define_bench` | a start below 10 MHz | `subrix: define_bench cold: -fstart 1e6 Hz is below 1e+07 Hz, the lowest start from which every geometry was measured to reach the card at every corner` |
| `define_bench` | fewer than 6 fitted frequencies a bias | `subrix: define_bench cold: the sweep from 1e8 to 1e11 Hz at 1 point a decade has 4 frequencies and 2 fitted points a bias, but the lumped branch needs at least 6` |
| `define_bench` | a sweep that does not end on a grid point | `subrix: define_bench cold: the sweep from 1e8 to 5e10 Hz at 20 points a decade does not end on a grid point (53.9794 steps)` |
| `define_device`, `define_bench`, `set_var`, `check_compliance` | a number with a leading zero, such as 010 | `subrix: define_device npn13g2: -geometry Nx '010' is not a decimal integer (a leading zero is refused, because Tcl reads 010 as the octal 8 and ngspice as 10)` |
| the same commands | a hexadecimal, binary or octal form | `subrix: set_var jobs '0x4' is not a decimal integer (hexadecimal, binary and octal forms such as 0x4, 0b11 and 0o7 are refused)` |
| `check_compliance` | a bench that reaches past 0.1 GHz to 100 GHz | `subrix: check_compliance: the compliance flag's thresholds were chosen on 0.1 GHz to 100 GHz, and the bench sweeps 1e8 Hz to 1e13 Hz` |
| `define_device` | a subcircuit that the corner's model files lack | `subrix: define_device: no model file of the corner holds subcircuit npn13G9 (...)` |
| `char_substrate` | any basis but y11_jimy12 | `subrix: char_substrate: the method works on basis y11_jimy12 only, got 'y11_plus_y12'` |
| `write_device` | a file under a view's name that Subrix did not write | `subrix: write_device: build/models/typ/npn13g2_nx4_device.sp stands under the name of a device view, but its first line does not say that Subrix wrote it as npn13g2_nx4_device, so nothing is written (move the file away to go on)` |
| `write_device`, `report_substrate` | a device not characterised | `subrix: write_device: device 'npn13g2' has not been characterised` |
| `char_scaling` | a device whose subcircuit is not npn13G2, whose drawn outline the formulas describe | `subrix: char_scaling: the drawn area and perimeter are those of npn13G2, not of npn13G2l` |
| `char_scaling` | a geometry listed twice, or both fitted and predicted | `subrix: char_scaling: Nx 4 is listed twice among the fit geometries` |
| `char_scaling` | a geometry matrix whose condition number is above 1e8 | `subrix: char_scaling: the geometry matrix has condition number 100000003.2, above the limit 1e+08, so the split has no result` |

`define_device` takes the geometry range from the "Valid numbers" line in the comment block above the subcircuit: Nx 1 to 10 for npn13G2, Nx 1 to 4 with El 1 to 2.5 µm for npn13G2l, and Nx 1 to 4 with El 1 to 5 µm for npn13G2v. A subcircuit whose block states no range, such as npn13G2_5t, is refused. The bench passes only Nx, so le keeps the card's default of 0.96 µm for npn13G2 and 2.5 µm for the other two.

The cold bench places the subcircuit that the device declares. The cell of the `cell` and `netlist` variables, the sign-off wrapper `npn13g2_dut`, is used only for the subcircuit that it wraps, npn13G2, and the deck then reads `Xdut c b 0 0 npn13g2_dut nx=4`. Any other subcircuit is placed as the kit defines it, which the corner header loads, as in `Xdut c b 0 0 npn13G2l Nx=4`. A run of npn13G2l at Nx = 4 gives Ctot within 0.03 % of its own card's 8.36 fF (test commands-16.3).

`define_bench` refuses a sweep with fewer than 6 fitted frequencies a bias, because the lumped branch of each bias needs at least 6 points, and a start below 10 MHz, from which the settling stage was not measured to reach the card at every corner (section 4, "The settling stage").

The biases of `-vsc` alternate between fitted and unseen ones. The first, third, fifth and every further odd-numbered bias are fitted, and the ones between them are never fitted. `define_bench` refuses a sweep whose stop frequency does not fall on a grid point of `-ppd` points a decade, because ngspice's point count would then depend on its round-off. It prints the number of frequencies of the sweep.

### What the commands print

This is the log of the typ flow of `make models` on this machine (ngspice 45, the run of section 7), `build/log/extract.typ.txt`, shortened at the marks. `make models` prints it with `[typ] ` before every line.

```text
subrix: set jobs to '2'
subrix: set kit to 'ihp-sg13g2'
subrix: set corner to 'typ'
subrix: defined device npn13g2: npn13G2 from /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib, Nx 1 2 3 4 5 6 7 8 9 10
subrix: defined bench cold: Vbe 0 V, Vsc 0 -0.25 -0.5 -0.75 -1.0 -1.25 -1.5 -1.75 -2.0 -2.25 -2.5 V, 1e8 to 1e11 Hz, 20 points a decade, 61 frequencies
subrix: characterising npn13g2 at corner typ (hbt_typ), 27 C: library Nx 1 2 3 4 5 6 7 8 9 10, left out Nx none
subrix: running the kit's cold bench for 10 geometries
subrix: npn13g2_nx1: largest DC current 7.3e-06 nA
...
subrix: npn13g2_nx10: largest DC current 6.918e-05 nA
subrix: extracting 10 models on 2 workers at once, each with up to 1 ngspice run at once (jobs 2)
subrix: npn13g2_nx1: compliance flag on basis B: 0 of 671 points flagged
subrix: npn13g2_nx1: Ctot at 1e+08 Hz and 0 V is 1.50424 fF, card cjcp 1.50424 fF
subrix: npn13g2_nx1: extracting from 6 biases and 31 frequencies
subrix: npn13g2_nx1: cycle 1: Rsux 1381.55 ohm, ok
...
subrix: npn13g2_nx1: cycle 6: Rsux 2870.25 ohm, ok, change 0.000403
subrix: npn13g2_nx1: cycles converged at 6, last change 0.0403 % (Csu)
subrix: npn13g2_nx1: settling settled at step 5, last change 0.0724 % (Csu), rms 0.000319
subrix: npn13g2_nx1: cjs 1.50398 fF, vds 0.460708 V, zs 0.230223, Rsu 400.937 ohm, Csu 21.5063 fF, Cscp 0 fF
...
cold_leak_na = 6.91808e-05
ctot_card_err_pct = 0.0111912
rsux_min_ohm = 466.175
...
model_misfit_rms = 0.000329997
...
card_param_err_pct = 0.153842
subrix: npn13g2_nx1: wrote /tmp/c11/build/models/typ/npn13g2_nx1_device.sp
...
subrix: playing back 10 written views at Vsc -0.25 -0.75 -1.25 -1.75 -2.25 V
subrix: npn13g2_nx1: playback Im worst ratio 0.00277 at Vsc -2.25 V, 1.122e+08 Hz
...
playback_im_ratio = 0.00495741
playback_re_ratio = 0.00999001
nx_guard_misses = 0
subrix: wrote build/report/typ.md
```

The scaling flow of the same run, `build/log/scale.typ.txt`, prints the same extraction lines and figures from the cache and then these.

```text
subrix: npn13g2: Ctot split on Nx 1 2 4 6 8 10, condition number of [A P] 20.67
heldout_ratio = 0.738367
subrix: npn13g2: worst held-out Ctot at Nx 3 and Vsc -2.25 V, predicted 2.3202 fF against the kit's 2.4091 fF, ratio 0.7384
subrix: npn13g2: cjs_p negative at every bias, no law
subrix: wrote build/report/scale.typ.md
```

Each model's lines come after every model has returned, in the order of the geometries, and the figures follow them (section 2, "Models in parallel"). The cycle lines show Rsux after each correction cycle. The line after them says how the cycles ended. It reads "converged" when a cycle met the stop rule, and "exhausted" when the last allowed cycle did not, for example `cycles exhausted at 6, last change 2.8 % (Csu)`. The settling line says how the settling stage ended. The parameter line after them gives the settled values, which is why Rsu there differs from Rsux less Rcx of the last cycle at Nx = 1 (section 4). The settling steps appear in the report's cycle log.

When `write_device` finds views in the corner's folder that this run did not write, it removes them and prints one line for each.

```text
subrix: write_device: removed /work/main/build/models/typ/npn13g2_nx4_device.sp, a view that this run did not write
```

### The interactive prompt

`bin/subrix` with no argument gives a prompt with the commands loaded. Start it from the top of the repository, because the default netlist and pending list are relative paths. A command may run over several lines and runs when it is complete. An error prints its message and the prompt carries on. End the session with the end-of-input key.

```text
$ bin/subrix
subrix 0.1: commands set_var, define_device, define_bench, char_substrate, write_device, report_substrate, report_run_time, check_compliance, char_scaling, report_scaling
subrix> set_var corner xyz
subrix: set_var: unknown corner 'xyz' (known corners: typ, bcs, wcs)
subrix> define_device npn13g2 -subckt npn13G2 -geometry {Nx {4}}
subrix: defined device npn13g2: npn13G2 from /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib, Nx 4
npn13g2
```

### Runs and the cache

Each ngspice run gets its own folder with a copy of the kit's `.spiceinit`, `PDK=ihp-sg13g2` in its environment and one thread. A pool of `jobs` workers runs the decks through `xargs`, from a job list of one shell command a line.

Run folders, job lists and the folders of model workers are private to the process that made them, and are named `build/run/KEY.PID.N`. A finished run is sealed in its own folder and then enters the cache by one rename, with `mv -T`. That rename fails when `build/cache/KEY` exists, and the run then checks that entry and drops its own copy. So two flows on one build folder, such as the corners that `signoff` runs side by side, may render and run the same deck at the same time. Tcl's `file rename` is not used for this step, because it moves a folder into an existing one instead of failing. At its first run a flow removes the run folders of processes that no longer run, and it never reads one as a result.

Every job line starts with a test that the main process of the run still runs. `bin/subrix` names itself in the environment variable `SUBRIX_OWNER` by its PID and start time, and the model workers inherit it. When the main process ends, by any signal, each later line exits with status 255, which makes `xargs` start no further line. The ngspice runs that are going end with their own deck. A run is keyed by the SHA-256 of its deck text, and the deck carries the SHA-256 of every file that it includes as comment lines, so a changed kit file or netlist gives a new key. Good runs are kept under `build/cache/KEY/`. A run that fails, prints an ngspice error, or writes a NaN or a short file is never cached and stops the flow with the deck's path in the message.

Each cache folder ends with a marker file `complete`, written last, that lists the SHA-256 of every other file of the folder in the format that `sha256sum -c` reads. On every cache hit Subrix checks the folder against its marker. It refuses the run when a file changed, is missing or is not listed, or when the marker is damaged or was written without digests, and the message names the folder and tells you to remove it.

```text
subrix: flows/extract.tcl line 26: char_substrate: cache folder /work/main/build/cache/63e5...440b no longer matches its digests: cold_y_3.txt changed (remove the folder and run again)
```

You can check a folder by hand with `cd build/cache/KEY && sha256sum -c complete`, which also warns about the marker's first line. Subrix hashes the cache with coreutils `sha256sum`, one call a folder. One check of a cold run folder takes about 8 ms. A cache written by a release without digests is refused on its first hit, so remove `build/cache` once after you upgrade.

Each job's shell command times its ngspice process with `date +%s%N` and writes the wall time in whole nanoseconds to `run_time_ns` beside `exit_status`. The marker's digests cover it, so a run from a warm cache still knows what each deck cost the simulator. A fresh run without that file, or with a garbled one, fails and is not cached. A cache folder stored by a release that kept no run times is refused on its first hit with the message below, so remove `build/cache` once after you upgrade to this release.

```text
subrix: cache folder /work/main/build/cache/63e5...440b holds no ngspice run time (run_time_ns), so an older release stored it (remove the folder and run again)
```

A deck hashes its inputs, and a trial deck also hashes its card. Subrix uses tcllib's SHA-256, which `make setup` speeds up with the compiled accelerators of the Debian package tcllib-critcl. Without them it reads about 350 kB/s and every trial deck slows down. The report's run time section says which one ran.

### Models in parallel

`char_substrate` runs the kit's cold bench for every geometry in one batch. It then extracts each model in a worker process of its own, `bin/extract_model`, which reads a job file and writes its result beside it in the worker's own folder `build/run/MODEL.PID.N`. The job file holds the run variables, the device and bench definitions, the model's data and card, and what the main process keeps of the kit's files (their digests and include lists, the simulator's version line and the parsed subcircuit), as Tcl lists and dicts, which keep every double to the last digit. The workers run from a job list of one shell command a line through `xargs -P`, the same kind of list as the ngspice runs, so GNU parallel or a Slurm array could run the same file.

The workers share the cores with their own ngspice runs. With J the value of `set_var jobs` (empty means `nproc`) and M models, Subrix runs min(M, J) workers at once, and each worker's own ngspice batches start at most floor(J / workers) decks at once, never fewer than one. The run therefore never keeps more than J processes busy, and `set_var jobs 1` runs one thing at a time.

| jobs J | models M | workers at once | ngspice runs of each worker at once |
|---|---|---|---|
| 8 | 2 | 2 | 4 |
| 8 | 10 | 8 | 1 |
| 3 | 2 | 2 | 1 |
| 1 | any | 1 | 1 |

The flow prints the share before the workers start.

```text
subrix: extracting 2 models on 2 workers at once, each with up to 1 ngspice run at once (jobs 2)
```

Every model returns before anything of it is printed. Each model's lines then follow in the order of the geometry list, and the figures come last, so `ctot_card`, the least Rsux and `model_misfit` take their values from every model in the same order whatever the worker count. A parallel run gives the parameters of `set_var jobs 1` to the last digit (test pool-5.2).

A model whose extraction stops is a result, not a failure of the run. It carries its status, the cycle and the value, and the figures still take it into account. The synthetic model of test pool-2.1 prints the line below.

```text
subrix: npn13g2_nx1: extraction stopped: cycle 1: Rsux = -1333.3333333333342 (Rsux <= 0)
```

Only two things stop the run.

| Event | What you see |
|---|---|
| a worker that exits with an error, is killed, or leaves no result, a garbled one or one of another run | `subrix: model NAME:` and the cause, with the path of the worker's log and a count of any other failed workers |
| an ngspice run inside a worker that fails | the same, with the deck's path and the log line that failed, as in `subrix: model npn13g2_nx10: the worker exited with status 1: ngspice run of .../deck.sp failed: ngspice exited with status 1, and ngspice.log line 1 reports an error: ...` |

A failed worker never counts as a result, and nothing of its run is cached, because a failed ngspice run never is. `char_substrate` forgets the results of an earlier characterisation of the device before it starts, so `write_device` never takes a stale model after a failed run.

### The run-time bench

`make bench` removes `build/bench` and runs `bin/subrix flows/bench.tcl` with the geometries of `BENCH_NX`, Nx 1 and 10 by default. Every deck is then simulated once, so every time is this run's own. You can give other geometries.

```text
make bench BENCH_NX="1 2 3 4 5 6 7 8 9 10"
```

The bench prints the run time section that `report_substrate` also writes into the report. It first names the run: the command, the build folder, the workers and their share, `nproc`, the git commit and the SHA-256 code in use. It then gives, for each model, the columns below, and last the wall time of `char_substrate` against the sum of the models' times.

| Column | Meaning |
|---|---|
| method Tcl CPU s | user and system CPU time of the model's worker during the extraction, trial cards, deck checks and result reading included, from `/proc/self/stat`. ngspice and other children are not counted |
| worker Tcl CPU s | the same for the worker's whole process, start-up and result file included |
| ngspice s | the recorded wall time of every deck that the model used, its kit run and every trial card, cache hits included |
| decks (simulated) | the count of those decks, and in brackets the count that this run simulated |
| Tcl/ngspice | method Tcl CPU over ngspice time |
| worker wall s | wall time of the worker |

None of these times is a sign-off figure, and nothing gates on them. CPU time counts in clock ticks of 10 ms. A deck used twice by one model counts once.

## 3. Outputs

| File | Written by | Contents |
|---|---|---|
| `build/models/CORNER/npn13g2_nxN_device.sp` | `write_device` | device view of each library model |
| `build/models/CORNER/params.csv` | `write_device` | one row per library model, card beside extracted |
| `build/report/CORNER.md` | `report_substrate` | report of the run |
| `build/report/scale.CORNER.md` | `report_scaling` | geometry scaling of the corner |
| `build/log/extract.CORNER.txt` | `bin/corners` | the output of the corner's flow in `make models` |
| `build/work/CORNER/left_out/npn13g2_nxN_device.sp` | `write_device` | device view of a geometry outside the library, or of a library model that missed its card check or playback |
| `build/work/CORNER/views/` | `write_device` | the views while they are played back, before each is moved to its folder |
| `build/work/CORNER/MODEL/` | `char_substrate` | the trial cards of the model's runs |
| `build/run/MODEL.PID.N/` | `char_substrate` | the model worker's `model_job.txt`, `model_result.txt`, `model_worker.log` and `model_exit_status`, private to the run and removed when every worker of the pool succeeded |

Each folder holds the views of the last run only. `write_device` removes every view of the device that this run did not write, in the corner's folder and in the left-out folder, and prints each path it removes. When no library model is written, it also removes an old `params.csv`. Other files in the folders stay. `write_device` replaces or removes a file under a view's name only when its first line says that Subrix wrote it as that view. Any other file there, such as a view written by hand, stops the run before any view or `params.csv` is written, and the message names the file.

### The device view

The device view is the kit's npn13G2 subcircuit with its substrate values replaced. It keeps the kit's topology, so the network stays at node bp inside the card. Use it in timing decks in place of the kit device.

| Item | In the view |
|---|---|
| Subcircuit name | `npn13g2_nxN_device`, N being the geometry |
| Ports | c b e bn, in the kit's order |
| Nx, le, El | fixed at the values that the view was made with. Every use in the card and the elements is replaced by the number. Each stays in `.param` with that default, held there by a guard parameter and resistor just before `.ends`, such as `nx_must_be_N` and `Rnx_must_be_N` |
| Corner | the card keeps the kit's corner multipliers. The guard `corner_must_be_CORNER` holds each multiplier that the card reads at its value in the view's corner |
| cjcp, ps, ms | replaced by the extracted cjs, vds and zs |
| Rsub | replaced by Rsu less the card's rs of 1 Ω |
| Csub | replaced by the extracted Csu |
| Cscp | added between c and bn |
| Everything else | the kit's own text, with Nx fixed |

Capacitances are written in fF with an explicit `f` suffix and 15 significant digits. The view starts with comment lines that say where it came from and what changed. These are the header lines of the Nx = 1 view at typ of `make models` on a clean clone of commit ac660c9.

```spice
* npn13g2_nx1_device, device view generated by subrix 0.1, do not edit
* Source /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod.lib, subcircuit npn13G2 at line 41, Nx 1 fixed inside, corner typ, temperature 27 C
* The view refuses any Nx other than 1, and ngspice stops on element Rnx_must_be_1
* The view refuses any le other than 9.6e-07, and ngspice stops on element Rle_must_be_0p96u
* The view refuses any El other than 0.96, and ngspice stops on element Rel_must_be_0p96
* The view refuses corner multipliers other than those of typ, and ngspice stops on element Rcorner_must_be_typ
* It holds vbic_cje 1, vbic_cjc 1, vbic_cjcp 1, vbic_is 1, vbic_ibei 1, vbic_re 1, vbic_rcx 1, vbic_rbx 1, vbic_tf 1 from corner typ
* Replaced cjcp '4.56E-15*(Nx*0.25)**0.8*vbic_cjcp' by 1.50397502429868f
* Replaced ps 0.46 by 0.460707674183861
* Replaced ms 0.23 by 0.230222868757073
* Replaced Rsub '300+100*Nx' by 399.936792880672
* Replaced Csub '2.30E-14-(1.50E-15*Nx)' by 21.5062572083281f
* Added Cscp 0f between c and bn
* Rsub is Rsu 400.936792880672 ohm less the card's rs of 1 ohm
.subckt npn13g2_nx1_device c b e bn
.param Nx=1 dtemp=0
+Ny=1 le=9.6e-07 we=0.12e-6
+El=0.96
```

The view closes with Cscp and its guards. The corner guard's line is cut short here after two of its nine terms.

```spice
Cscp c bn 0f
* Stop ngspice on any Nx other than 1
.param nx_must_be_1 = {1/(abs(Nx/1-1) < 1e-9)}
Rnx_must_be_1 nx_guard 0 {nx_must_be_1}
* Stop ngspice on any le other than 9.6e-07
.param le_must_be_0p96u = {1/(abs(le/9.6e-07-1) < 1e-9)}
Rle_must_be_0p96u le_guard 0 {le_must_be_0p96u}
* Stop ngspice on any El other than 0.96
.param el_must_be_0p96 = {1/(abs(El/0.96-1) < 1e-9)}
Rel_must_be_0p96 el_guard 0 {el_must_be_0p96}
* Stop ngspice on corner multipliers other than those of typ
.param corner_must_be_typ = {1/((abs(vbic_cje-1) <= 1e-09)*(abs(vbic_cjc-1) <= 1e-09)*...)}
Rcorner_must_be_typ corner_guard 0 {corner_must_be_typ}
.ends npn13g2_nx1_device
```

Instantiate the view without Nx, le or El, or with the values of the view. The other entries of the card keep the corner multipliers of the kit, such as `vbic_cje` and `vbic_rcx`, so load the kit's cornerHBT section of the corner that the view was written for before the view. Without it, ngspice stops with `Undefined parameter [vbic_cje]` (test kit-8.30). Under another corner's section ngspice stops on `Rcorner_must_be_CORNER`, a typ view under hbt_bcs and a bcs view under hbt_typ alike (tests kit-12.4 and kit-12.5). The El guard is there because an instance can set El directly, past a guard on le alone.

```spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include build/models/typ/npn13g2_nx1_device.sp
.option gmin=1e-20
X1 c b e s npn13g2_nx1_device
```

Replace `/opt/pdk` with your `$PDK_ROOT`, because ngspice does not expand it in a `.lib` line.

An instance with any other Nx stops ngspice. The instance's Nx overrides the default in `.param`, the guard value becomes infinite, and ngspice refuses the resistor (tests kit-8.9 and kit-8.24). ngspice 45 printed the lines below for an instance `X1 c b 0 0 npn13g2_nx10_device Nx=4` in such a deck.

```text
Error on line 117 or its substitute:
  r.x1.rnx_must_be_10 x1.nx_guard 0                     inf
  unknown parameter (inf)
    Simulation interrupted due to error!
```

The other guards stop ngspice in the same way, on `Rle_must_be_...`, `Rel_must_be_...` or `Rcorner_must_be_CORNER`. Each guard resistor runs from its own node to ground and touches no node of the circuit. The view is written at 27 °C only, and the writer refuses any other temperature.

### params.csv

The file starts with a title line and a header row. Each library model has one row in SI units, with 15 significant digits.

| Column | Meaning |
|---|---|
| model, corner, nx, temperature_c | which model |
| Rcx_ohm | Rcx read from the card |
| cjs_card, cjs_extracted | and likewise for vds, zs, Rsu, Csu and Cscp: the card's value and the extracted one |

### The report

| Section | Contents |
|---|---|
| Run | device, corner, temperature, fitted and unseen biases, library, models left out, largest cold current |
| PR flags | for every model and bias, the frequencies where the real part of basis A and of basis B is negative |
| Compliance | for every model and bias, the frequencies of basis B that the distributed-substrate flag marks, or why the basis could not be judged |
| Card comparison | for every model, the card's value, the last correction cycle's value (column method), the settled value (column extracted) and the error in % |
| Cycle log | how the cycles and the settling of each model ended (converged or exhausted, with the last change) and the full model's misfit of the last kept set, then every correction cycle with its lumped-branch counts, Rsux, the parameters and the change, and every settling step with its rms error and the settling status |
| Playback | for every model, the worst ratio of Im(Y)/ω and of Re(Y) in the gated band and in the report band, with the bias, the frequency, the error and the bound |
| Run time | the run that made the times, each model's Tcl CPU time, ngspice time, deck count and their ratio, and the wall time against the sum of the models' times (section 2, "The run-time bench") |

`report_scaling` writes `build/report/scale.CORNER.md` with the sections below.

| Section | Contents |
|---|---|
| Run | device, corner, temperature, fitted and predicted geometries, the condition number of [A P], `heldout_ratio` and its worst point |
| Drawn geometry | A, P and A/P of every geometry and whether it was fitted or predicted |
| Split | cjs_a in fF/µm² and cjs_p in fF/µm at each of the 11 biases, and the largest residual of the fit |
| Coefficient laws | the junction law of each coefficient that is positive at every fitted bias, or the reason that there is none |
| Held-out geometries | every prediction at every unseen bias against the kit's Ctot, with the error and the ratio to its bound |
| Substrate against Nx | the straight lines of Rsu and Csu in Nx, fitted and the card's, and each line's error at every geometry |

If the cold bench finds a leaky device, the report holds the Run section and a Leakage section and nothing else. A model that stopped shows "not extracted" with its reason in the card comparison and "not written" in the playback table.

## 4. The method

### The cold bench

The bench is the deck template `decks/cold_sp.sp`. It includes the corner header and the cell netlist once and places the wrapper `npn13g2_dut` (or a written view) with the collector on port 1 and the base on port 2, both 50 Ω ports, and the emitter and substrate at 0 V. Vbe is 0 and the collector carries +|Vsc|.

| Step | What the deck does |
|---|---|
| 1 | sets `.option gmin=1e-20`, because the default of 1e-12 S is 0.55 % of Re(Y) at 0.1 GHz and Nx = 1 |
| 2 | sets `numdgt=15`, so `wrdata` writes 15 significant digits |
| 3 | runs an `op` at each bias in sweep order and records the larger of the collector and base currents |
| 4 | stops at the first bias whose current exceeds 1 nA and runs no S-parameter analysis at all |
| 5 | otherwise runs `sp dec 20 1e8 1e11` at each bias and writes y11, y12, y21 and y22 |

A stopped sweep is a measurement, not a failure. The flow prints `cold_leak_na`, extracts nothing, writes nothing and exits with status 0, so that the cold_leak row can judge the value.

Subrix reads every run's log as well as its exit status, because ngspice 45 exits with status 0 after most errors. A line that reports an error, a failed solution or a singular matrix voids the run. There is one exception. When the first Newton solve of an operating point fails, ngspice falls back to dynamic gmin stepping, and at hbt_bcs one step of that homotopy meets a singular matrix at the internal base node before the stepping completes. A "singular matrix" warning is therefore accepted only inside a block that starts with `Note: Starting dynamic gmin stepping` and ends with `Note: Dynamic gmin stepping completed`, with no other warning or error in it. The warning outside such a block, a second warning inside one, and a block that ends with `Dynamic gmin stepping failed` or not at all still void the run. The operating point is then judged by its result, as every run is. It must converge, every current must stay under the leak limit and every file must hold finite data.

| Log, from `tests/cases/deck/homotopy/` | Verdict | Test |
|---|---|---|
| hbt_bcs, 27 °C, Nx = 1, a singular matrix inside each of two completed blocks | accepted | deck-6.3 |
| hbt_wcs, 100 °C, Nx = 1 with a 1e-18 S shunt, a singular matrix inside a block that fails | refused | deck-6.4 |
| hbt_bcs, 125 °C, Nx = 6, a singular matrix between two blocks | refused | deck-6.5 |
| the first log with its warning given twice, or with a further gmin increment after it | refused | deck-6.6, deck-6.7 |

No option that changes the circuit is set to silence the warning. A shunt of 1e-18 S from every node (`.option rshunt=1e18`) removed it at hbt_bcs and 27 °C, but moved it to seven geometry and corner pairs at 125 °C, because such a shunt is below what the matrix resolves and changes only the rounding. The test deck-6.13 runs the cold deck of every geometry, Nx = 1 to 10, at typ, bcs and wcs and at −40, 27 and 125 °C, and prints each verdict with its reason.

| Corner | −40 °C | 27 °C | 125 °C |
|---|---|---|---|
| typ | 10 accepted, no warning | 10 accepted, no warning | 10 accepted, Nx = 6 and Nx = 9 with 4 warnings each inside completed blocks |
| bcs | 10 accepted, no warning | 10 accepted, Nx = 1 with 2 warnings inside completed blocks | 8 accepted, Nx = 6 and Nx = 7 refused for a warning between blocks |
| wcs | 10 accepted, no warning | 10 accepted, no warning | 10 accepted, Nx = 1 with 4 and Nx = 3 with 2 warnings inside completed blocks |

The largest current of any accepted run was 6.96e-14 A at 27 °C and 4.65e-10 A at 125 °C, against the limit of 1 nA.

### The grid

| Grid | Values | Use |
|---|---|---|
| Frequency | 0.1 to 100 GHz, 20 points a decade, 61 points | the 31 even points (0.1 GHz, 0.126 GHz, ...) are fitted, the 30 odd points never are |
| Bias | Vsc = 0 to −2.5 V in 0.25 V steps, 11 biases | 0, −0.5, −1.0, −1.5, −2.0 and −2.5 V are fitted, −0.25, −0.75, −1.25, −1.75 and −2.25 V are unseen |
| Playback band | odd frequencies up to 50 GHz at the 5 unseen biases, 135 points a model | gated |
| Report band | all 61 frequencies to 100 GHz at the unseen biases | reported, not gated |

The extraction sees only the fitted points. The playback judges only points that the extraction never saw.

### Cycle 1, the plain regressions

1. For each fitted bias, Subrix fits the line Im(Y)/ω = Ctot − τjs·Re(Y) over the lumped branch. The intercept is Ctot(V) and the slope is −τjs(V).
2. The lumped branch is the longest run of fitted points from 0.1 GHz whose residuals from the line all stay within 0.2 % of Ctot, with at least 6 points and a positive Ctot. If no such run exists, the model stops.
3. Ctot is regressed against τjs over the fitted biases. The slope is 1/Rsux and the intercept is Cz. Then Rsu = Rsux − Rcx.
4. Cscp is searched between 0 and 0.999 times the least Ctot. The search scans a grid of 24 cells, refines every local minimum of the grid with Brent's method from tcllib's math::optimize, with limits by count, and keeps the lowest. The bracket stops 0.1 % short of the least Ctot because the junction law has no logarithm at a junction capacitance of zero. A grid minimum on an end of the bracket is first probed one tolerance inside that end, and the end is kept when the probe is no lower.
5. For each candidate Cscp, Csu = (Cscp − Cz)·Rsux/Rsu and Cjs(V) = Ctot(V) − Cscp. The junction law is fitted to Cjs(V) by a one-dimensional search of vds from 0.01 V to 20 V on a log axis, with a linear fit of log Cjs against log(1 − V/vds) inside, which gives cjs and zs. Each candidate starts from the vds of the one before it (below, "Inner tolerances and warm starts").
6. The candidate wins whose network admittance best fits the cycle's data at every fitted point, by the sum of squared relative errors of Re(Y) and Im(Y). A candidate whose split is non-physical (limits below) is refused, so the search never prefers an unphysical split that happens to fit more closely.

### The correction term

The plain line holds only at low frequency. The exact relation (section 5) carries a correction term on its left side.

```text
Im(Y)/w - w^2 tau_xs^2 (Im(Y)/w - Cscp) = Ctot - tau_js Re(Y)
```

With k = Rcx·Rsu·Csu and c = Cscp, τxs² = k·(Ctot − c), and the relation becomes linear in Ctot and τjs. Each cycle after the first fits that two-column least-squares problem at each bias in place of the plain line.

```text
y + k c u = Ctot (1 + k u) - tau_js x,    y = Im(Y)/w,  x = Re(Y),  u = w^2 (y - c)
```

The product Rsu·Csu = Rsux·(c − Cz) comes out of the very regressions that depend on it through k. For each Cscp candidate, Subrix therefore solves for the product that reproduces itself, by a secant iteration of at most 40 steps that stops at a relative step of 1e-9. A candidate whose product does not settle within 40 steps is refused by the search. Plain substitution of the correction from the last cycle's parameters oscillated and settled at a wrong point on synthetic data in a probe run during development, where finite differences showed Cscp fed back with a gain of 1.5 to 4.3.

The lumped branch of each bias is chosen once per cycle, with the correction term of the previous cycle, and held for every candidate within the cycle. A branch chosen again on every pass would follow the error of the correction term and hide it.

Because the branch is fixed within a cycle, each bias line is linear in a few sums over its branch points. Subrix forms 14 such sums for each bias once a cycle, taken against Im(Y)/ω of the first point so that they hold the line's slope rather than its level, and every candidate solves its corrected lines from them. A candidate then costs a few operations a bias instead of a pass over every point. On the synthetic data of the tests the sums agree with an exact fit to 5.6e-16, closer than the SVD path that they replaced (tests substrate-10.1, 10.2 and 10.7, the last against an exact fit in integer arithmetic).

### Inner tolerances and warm starts

The cycles and the settling stop when no parameter moves by 0.1 %, and exact synthetic data must return every parameter to 1e-6 of itself. Each inner search is set well below both, and no tighter, because every candidate of every cycle pays for it.

| Setting | Value | Reason |
|---|---|---|
| secant of Rsu·Csu | stops at a relative step of 1e-9, at most 40 steps | a millionth of the 0.1 % stop rule and a thousandth of the 1e-6 of exact data. The secant converges faster than linearly, so the error after its last step is far smaller |
| Cscp search | Brent stops at 1e-9 of its bracket | the bracket ends at the least Ctot, within a factor of two of Ctot at 0 V, against which the stop rule measures Cscp. A search a hundred times looser leaves Cscp 4e-6 off where it is 1/190 of Ctot, past the 1e-6 of exact data (test substrate-13.4) |
| junction search | stops when ln vds is known to 1e-9 | holds vds a millionth below the stop rule. A looser 1e-6 leaves the settled Cscp of exact data 5e-7 off, half its bound |
| search edge probe | one tolerance inside an end of the bracket | Brent's method would otherwise creep to an end, where Cscp of the kit sits, in some 50 golden-section steps that end in the same place |
| search window | after a cycle that moved every parameter by less than 1 %, the two full-grid cells around the last Cscp, scanned in 4 cells | a change ten times the stop rule no longer moves the wells of the cost, so the 24-cell scan of the whole bracket would find the same well |

The window search goes back to the whole bracket when its minimum lies on an end of the window that is not an end of the bracket, or when no point of the window is feasible (tests substrate-15.1 to 15.4). In a comparison run of the extraction at typ and wcs over Nx 1 to 10, the window changed no parameter by more than 5.2e-9 (Csu at Nx = 1, typ), and no model's trial runs failed. It saves the 20 grid points of every cycle after the cycles have settled to 1 %, which are cycles 4 and 5 at Nx = 10 and cycle 6 at Nx = 1.

Each candidate of the Cscp search starts from its neighbour. The secant starts from the product Rsu·Csu of the candidate before it, and if that start fails in any way it runs again from the cycle's own start. The junction law starts a secant on the slope of its sum of squares from the previous vds, with a first step of 1e-3 in ln vds. It goes to the full search over 0.01 V to 20 V when a step leaves that range, when the curvature is not positive or when it needs more than 20 steps. A warm start settles in 4 to 6 steps, and the full search costs about as much as ten such refinements.

The network cost of each candidate is evaluated in real arithmetic with constants of each point formed once a cycle, and it matches the complex formula of section 5 to 1e-13 (tests network-5.1 to 5.3). The settling stage reuses the junction law when Cscp has not changed and solves its Gauss–Newton step by Householder QR.

The extracted parameters of Nx = 1 and Nx = 10 at typ lie within 1.0e-8 of those of the earlier, tighter settings (secant 1e-12, Brent 1e-11), the worst being Rsu at Nx = 1 (the `make models` run of section 7 against `params.csv` of commit 11e9a0f). Test pool-5.9 holds them within 0.01 % of the committed `tests/cases/method_reference/params_11e9a0f.csv`, which `make models` wrote at commit 11e9a0f.

### The correction cycles

The network describes the substrate branch but not everything that basis B carries. Basis B also holds the base–collector loss yR and the coupling at node bp. After each cycle, Subrix puts the cycle's parameters into a patched copy of the kit card (cjcp, ps, ms, Rsub = Rsu − rs, Csub, and Cscp from c to bn), runs the cold bench on it at the fitted biases and takes the residual Δ = Bsim − Ynet, the part of the full model that the network does not describe. Δ is subtracted from the kit's data before the next cycle.

| Rule | Value |
|---|---|
| Least number of cycles | 2 |
| Most cycles | 6 |
| Converged | every parameter moves less than 0.1 % from the last cycle, Cscp measured against Ctot at 0 V |
| Non-physical, which stops the model | Rsux ≤ 0, Rsu ≤ 0, Csu ≤ 0, zs outside (0, 1), vds outside [0.1 V, 2 V] |

A model that turns non-physical in any cycle is not written. The report lists it with the cycle and the value. The least Rsux of any cycle of any model, library or left out, is the figure `rsux_min_ohm`, because a negative substrate resistance is exactly the failure that the method exists to avoid. The settling steps of the next stage count too. If no cycle of any model reaches the regression of Ctot against τjs, the figure is not printed and its row fails. A model whose cycles reach 6 without converging is not stopped for that, and it goes on to the settling stage. The flow and the report's cycle log then say so plainly, for example `cycles exhausted at 6, last change 2.8 % (Csu)`, and never call such cycles converged (test substrate-9.1).

### The settling stage

The settling stage was added to the original design because the substitution cycles converge to a wrong parameter set at Nx = 1. In the run of section 7, the change at cycle 6 is 0.04 %, so the cycles stop as converged, at Rsu 2796 Ω against the card's 401 Ω, Csu 1.51 fF against 21.5 fF and Cscp 0.66 fF against 0. Probe runs during development found the reason. The card's node bp couples the network to cjep and rbx through Rcx, which is 74 Ω at Nx = 1, so Δ depends strongly on the parameters and the fixed point of the substitution is not unique. Anderson mixing went to the same wrong point.

The settling stage takes Gauss–Newton steps on the full model for Rsu, Csu and Cscp.

| Item | Value |
|---|---|
| Unknowns | log Rsu, log Csu and Cscp/Ctot(0 V) |
| Junction | cjs, vds and zs refitted to Ctot(V) − Cscp at every step, Ctot(V) from the last cycle's regressions |
| Cost | sum of squared relative errors of Re(Y) and Im(Y) of the full model against the kit's basis B at the fitted points |
| Jacobian | one extra cold run for each unknown at a step of 1e-4, 3 runs a step |
| Step limit | a step whose largest component exceeds 1 is scaled down to 1 |
| Halving | a step that raises the cost is halved, at most 6 times |
| Stop | every parameter moves less than 0.1 %, or 8 steps |

The cost uses only the fitted points. The unseen biases and the odd frequencies are never used. A settled set that is non-physical stops the model like a cycle would. If the stage ends after 8 steps without meeting its stop rule, or a step still raises the cost after 6 halvings, the model keeps its last accepted set and is written, and the report's settle row says `unsettled` or `stalled`.

Re(Y) of a cold run scatters by up to 1e-17 S from one trial card to the next, at every frequency. That is 4e-4 of Re(Y) at 1 MHz and Nx = 1, and it falls as 1/f² above. Below about 3 MHz the Jacobian step of 1e-4 takes that scatter for slope, so every Gauss–Newton step comes out short. On the tree of commit 850a271, a bench from 1 MHz stopped unsettled after 8 steps at Rsu 633 Ω against the card's 401 Ω, and its view reached the library folder with card_params at 57.87 % and a playback Re ratio of 1.545. A step of 1e-2 brought that bench to the card at typ, but in `make models` on a clean clone of commit 0b90a87 one of its trial cards at bcs and Nx = 1, from the standard 0.1 GHz, failed ngspice's dynamic gmin stepping, which stops the run. The step therefore stays at 1e-4, and `define_bench` refuses a start below 10 MHz. The table gives the runs behind that rule, each of Nx = 1 to 10 with the step of 1e-4, on copies of commit ac660c9 with the refusal lowered to 0.1 MHz.

| Start | typ | bcs | wcs |
|---|---|---|---|
| 10 MHz | card within 0.101 % | card within 0.0278 % | card within 0.0453 % |
| 5 MHz | card within 0.119 % | card within 0.0532 % | stopped: a trial card of Nx = 1 warned of a singular matrix outside a gmin stepping block |
| 2.5 MHz | card within 0.109 % | card within 0.288 % | stopped in the same way |
| 1 MHz | Nx = 1 unsettled, card off by 57.87 % (commit 850a271) | | |

At Nx = 1 the stage settles in 5 steps, with the rms relative error falling from 0.218 to 0.000319. At Nx = 10 it settles in 1 step.

cjs, vds and zs are not among the unknowns because Ctot(V) from the regressions stays within 0.03 % of the card's Cjs(V) at every cycle, even at the wrong substitution point (a probe run during development). The junction parameters follow from Ctot(V) once Cscp is right.

### The compliance flag

A lumped substrate gives a compliance curve, Im(Y)/ω against Re(Y), that is a line at low frequency and ends at a finite point where both axes saturate. A distributed substrate continues as a hyperbola, Im(Y)/ω ∝ 1/Re(Y), while Re(Y) keeps rising. The flag marks the points where a basis looks distributed, so that you do not trust a lumped network there.

The flag runs on the raw basis B at all 61 frequencies of every bias. At each point it takes two local derivatives in logarithms, centred over the two neighbours and one-sided at the ends of the sweep.

| Quantity | Definition | Flagged when |
|---|---|---|
| slope | d ln(Im(Y)/ω) / d ln Re(Y) | below −0.9 |
| rise | d ln Re(Y) / d ln f | above 0.33 |

A point is flagged only when both hold. A lumped network also steepens near its end, where Re(Y) saturates, so the slope alone would mark it. A point where Re(Y) or Im(Y) is not positive has no logarithm. `char_substrate` then reports the basis as not judged, with the point, and carries on with the extraction. `check_compliance` stops with an error, because its figure would decide nothing.

The two thresholds were chosen from the curves below, all on the bench's grid of 0.1 to 100 GHz at 20 points a decade. The typ rows come from the sign-off bench `compliance` (`bin/subrix flows/compliance.tcl`), and the bcs and wcs rows from the same flow with the corner on its command line (`bin/subrix flows/compliance.tcl bcs`). The card network is the lumped network of the paper with the card's own values at that corner (Cjs(V), Rsu, Csu and Rcx, Cscp = 0), evaluated by the network formula of section 5.

| Curve | Corner | Extreme | Rise there | Points flagged |
|---|---|---|---|---|
| ladder above 3·fb (35.8 GHz) | any | shallowest slope −0.955 at 79.4 GHz | least rise 0.404 at 39.8 GHz | 9 of 9 |
| ladder below fb/3 (3.98 GHz) | any | steepest slope −0.104 at 3.55 GHz | 1.77 | 0 of 32 |
| kit basis B, Nx = 1 to 10 | typ | steepest slope −0.556 (Nx = 10, 0 V, 12.6 GHz) | 0.603 | 0 of 6710 |
| kit basis B, Nx = 1 to 10 | bcs | steepest slope −0.524 (Nx = 10, 0 V, 14.1 GHz) | 0.559 | 0 of 6710 |
| kit basis B, Nx = 1 to 10 | wcs | steepest slope −0.582 (Nx = 10, 0 V, 12.6 GHz) | 0.597 | 0 of 6710 |
| card network, Nx = 1 to 10 | typ | steepest slope −0.864 (Nx = 10, 0 V, 22.4 GHz) | 0.203 | 0 of 6710 |
| card network, Nx = 1 to 10 | bcs | steepest slope −0.781 (Nx = 10, 0 V, 22.4 GHz) | 0.220 | 0 of 6710 |
| card network, Nx = 1 to 10 | wcs | steepest slope −0.949 (Nx = 10, 0 V, 20.0 GHz) | 0.220, and at most 0.260 where steeper than −0.9 | 0 of 6710 |

The rule takes the ladder and the curves of every corner together. The slope threshold lies between the ladder's shallowest slope above 3·fb and the steepest basis B of the kit at any corner. The rise threshold lies midway between the greatest rise of the lumped points steeper than the slope threshold, at any corner, and the ladder's least rise above 3·fb. So the slope threshold of −0.9 lies between the ladder's −0.955 and the kit's −0.582 at wcs. The card network at wcs is steeper than −0.9 at four points, so the rise threshold does the work there. It lies midway between the greatest rise of those points, 0.260, and the ladder's 0.404, at 0.33. The bcs curves are shallower than those of typ, and none of their points is steeper than −0.9, so the rule gives the same thresholds with bcs included. No point of the kit or of the card network is flagged at any corner.

| Corner | Slope margin of the kit's basis B | Slope margin of the card network | Rise margin of lumped points steeper than −0.9 |
|---|---|---|---|
| typ | 0.344 | 0.036 | none is steeper |
| bcs | 0.376 | 0.119 | none is steeper |
| wcs | 0.318 | four points are steeper, by up to 0.049 | 0.070 |

A margin is the distance of a curve's extreme from its threshold, on the side where its points stay unflagged. The ladder, which is the same at every corner, is flagged above 3·fb with 0.055 to spare in slope and 0.074 in rise.

The distributed line is a uniform RC ladder of N sections with total r and c and an open far end. `::subrix::ladder::netlist` generates its bench deck from the template `decks/ladder_sp.sp`. Each section is a T of r/(2N), c/N to ground and r/(2N), so the capacitors sit at the middle of their sections as in the midpoint rule of the line. The ladder then follows the line √(s·c/r)·tanh(√(s·r·c)) within 8e-4 over the whole sweep at N = 64 (test ladder-5.10), where a ladder with r/N first misses it by 2 % at fb. The `sp` analysis refuses a single port, so the deck has a dummy second port on a node of its own, and it sets gmin to 1e-20 like every deck of the project. The case of record, N = 64, r = 2 kΩ and c = 20 fF, has its breakpoint at fb = 3/(2π·r·c) = 11.94 GHz. Its generated deck is committed as `tests/cases/ladder/ladder_n64.sp` with its generator `tests/cases/ladder/generate.tcl`.

| Hand check of the ladder of record | Expected | ngspice 45 | Test |
|---|---|---|---|
| Im(y11)/ω at 0.1 GHz | c = 20 fF within 0.1 % | 19.9983 fF, −0.0084 % | ladder-5.1 |
| \|y11\| at 12.59 GHz, the grid point nearest fb | the closed form within 1 % | −0.002 % | ladder-5.2 |
| Re and Im of y11 at 12.59 GHz | the closed form within 1 % each | +0.010 % and −0.010 % | ladder-5.3, ladder-5.4 |
| every point | the exact admittance of the 64 T sections | within 4.2e-12 | ladder-5.5 |

`check_compliance` runs the ladder and the kit device at every geometry of its device, flags both, and prints the figure `ladder_misflagged`. It counts the ladder points above 3·fb that are not flagged, the ladder points below fb/3 that are, and every flagged point of the kit device's lumped branch, taken both as the kit's basis B and as the card network alone. The band between fb/3 and 3·fb is free. On the ladder of record the flag marks 19 points, from 12.6 to 100 GHz.

### Geometry scaling

The kit's npn13G2 runs from Nx = 1 to 10. The scaling step always fits and predicts all ten, whatever the configured library holds, so the extraction flow extracts the left-out geometries too (`char_substrate -also`). The scaling step asks whether one area term and one perimeter term describe Ctot across them, as the paper's matrix–vector split does.

The collector–substrate junction lies inside the substrate-tie ring of the kit's PCell, and the PCell draws its outline on the layer TRANS (26/0). The outline is a rectangle 5.31 µm high whose width grows by the emitter pitch of 1.85 µm per emitter, from 4.90 µm at Nx = 1. `lib/subrix/geometry.tcl` gives its area and perimeter as formulas of Nx.

| Quantity | Formula | Nx = 1 | Nx = 10 |
|---|---|---|---|
| A | 5.31·(4.90 + 1.85·(Nx − 1)) = 16.1955 + 9.8235·Nx µm² | 26.019 µm² | 114.4305 µm² |
| P | 2·(5.31 + 4.90 + 1.85·(Nx − 1)) = 16.72 + 3.70·Nx µm | 20.42 µm | 53.72 µm |

The height is 5.31 µm because the PCell exchanges its `le` and `we` before it draws, so the outline's height carries the 0.9 µm emitter length. The test geometry-1.1 draws the PCell with the kit's own Python code in KLayout (`klayout -b -r tests/geometry/draw_trans.py`) for every Nx and checks that TRANS is one polygon whose area and perimeter equal the formulas to 1e-9. The formulas hold for the PCell's default parameters only, which are the ones that the kit's netlist uses.

`char_scaling DEVICE -fit {1 2 4 6 8 10} -predict {3 5 7 9}` then works on the results of `char_substrate`.

1. It forms the matrix G with one row [A P] per fitted geometry and takes its condition number, the ratio of its largest to its least singular value, from tcllib's SVD. Above 1e8 the split stops with an error. The kit's matrix has a condition number of 20.67.
2. At each of the 11 biases it takes Ctot(V) = Cscp + cjs/(1 − V/vds)^zs of each fitted model, as extracted, and solves Ctot = cjs_a·A + cjs_p·P by least squares through the pseudo-inverse of G. The models' junction laws give Ctot at the unseen biases too, so the held-out geometries and biases stay unused.
3. It predicts Ctot of every held-out geometry at every unseen bias and compares it with the kit's Ctot there, Im(Y)/ω of basis B at 0.1 GHz. The bound is 5 % of the kit's value or 0.1 fF, whichever is larger, and the worst ratio of error to bound is the figure `heldout_ratio`. It is printed before anything else of the step.
4. It fits a junction law to a coefficient over the fitted biases only when the coefficient is positive at every one of them. Otherwise the report says "negative at every bias, no law", or names the biases where it is not positive.
5. For information, it fits Rsu and Csu of the fitted models by straight lines in Nx, the form of the card's Rsub = 300 + 100·Nx Ω and Csub = 23 − 1.5·Nx fF, beside the same lines through the card's values.

`report_scaling DEVICE FOLDER` writes `FOLDER/scale.CORNER.md` with the geometry, the coefficients at each bias, the laws, every held-out prediction and the substrate lines. `flows/extract.tcl` runs `char_scaling` and `report_scaling` after `report_substrate`, on the models that it has just extracted, so no model is extracted twice at a corner.

A split that cannot run prints `heldout_ratio has no value` with the reason and leaves the figure unprinted, so the row scale_heldout fails. The report then holds the reason alone. This happens when the cold bench found leakage, when a needed geometry was not extracted, or when a model stopped in its cycles, as it does under the planted faults of the extraction. The flow goes on and exits with status 0, so that every other figure reaches its row. Wrong arguments, such as a geometry both fitted and predicted, are still errors.

The card's junction capacitance grows as cjcp·(Nx/4)^0.8, which is not an area-plus-perimeter law. With A and P both straight lines in Nx, the split is a straight line in Nx through a curve, so cjs_p comes out negative at every bias and the held-out error is largest at Nx = 3, where the curve bends most.

Exchanging the area and perimeter vectors only exchanges the two coefficients, and the held-out prediction comes out the same to the last digit. `tests/split_check.tcl` therefore runs the split on six rectangles whose A/P ratios all differ, with an area coefficient that follows a junction law (0.11 fF/µm² at 0 V, vd 0.46 V, z 0.23) and a constant perimeter coefficient of 0.03 fF/µm. It prints `split_coefficient_error`, the worst relative error of the two coefficients over 11 biases, and fails above 1e-6. It is the check of the planted fault `area_perimeter_swapped`.

## 5. Derivation of the exact relations

The transcription of the paper lost its equation numbers and most digits, so the relations are derived again here from the circuit. The notation is plain text, with s = jw and w the angular frequency.

### The network admittance

The series branch from c to s is Rcx, then Cjs, then Rsu parallel to Csu.

```text
Z = Rcx + 1/(s Cjs) + Rsu/(1 + s tau_su),        tau_su = Rsu Csu
```

Put the three terms over the common denominator s Cjs (1 + s tau_su).

```text
Z = [ (1 + s tau_su) + s Rcx Cjs (1 + s tau_su) + s Rsu Cjs ] / [ s Cjs (1 + s tau_su) ]
  = [ 1 + s (Rsu Csu + Rcx Cjs + Rsu Cjs) + s^2 Rcx Cjs Rsu Csu ] / [ s Cjs (1 + s tau_su) ]
```

Name the coefficients of the numerator.

```text
Rsux     = Rsu + Rcx
tau_js   = Rsux Cjs + Rsu Csu
tau_xs^2 = Rcx Cjs Rsu Csu
```

Cscp lies in parallel with the branch, so the admittance between c and s is as follows.

```text
Y = s Cscp + 1/Z = s Cscp + s Cjs (1 + s tau_su) / (1 + s tau_js + s^2 tau_xs^2)
```

### The imaginary-part relation

Take the branch admittance Yj = Y − s Cscp. The term s Cscp = j w Cscp has no real part, so Yj = G + jB with G = Re(Y) and B = Im(Y) − w Cscp. Multiply Yj by the denominator and put s = jw, s^2 = −w^2.

```text
(G + jB) (1 - w^2 tau_xs^2 + j w tau_js) = j w Cjs - w^2 Cjs tau_su
```

Expand the left side.

```text
G (1 - w^2 tau_xs^2) - w tau_js B  +  j [ B (1 - w^2 tau_xs^2) + w tau_js G ]
```

Take the imaginary parts of both sides and divide by w.

```text
(B/w) (1 - w^2 tau_xs^2) + tau_js G = Cjs
```

Put in B/w = Im(Y)/w − Cscp and move Cscp to the right side, where Cjs + Cscp = Ctot.

```text
Im(Y)/w - w^2 tau_xs^2 (Im(Y)/w - Cscp) = Ctot - tau_js Re(Y),     Ctot = Cjs + Cscp
```

This holds exactly at every frequency. The second term on the left is the paper's correction capacitance. Without it, Im(Y)/w against Re(Y) is a line with intercept Ctot and slope −tau_js, the compliance line of the lumped branch. The test network-2.3 checks the relation at every grid point on the network formula.

### The real-part relation

Take the real parts of both sides instead.

```text
G (1 - w^2 tau_xs^2) - w tau_js B = -w^2 Cjs tau_su
Re(Y) (1 - w^2 tau_xs^2) = w^2 [ tau_js (Im(Y)/w - Cscp) - Cjs tau_su ]
```

As w falls to 0, Im(Y)/w − Cscp tends to Cjs and tau_js − tau_su = Rsux Cjs, so Re(Y) tends to w^2 Rsux Cjs^2. The conductance vanishes at low frequency while Im(Y)/w levels off to Ctot, and the line returns that level as its intercept without a reading at the lowest frequencies (paper, section Model analysis).

### Ctot against tau_js

Start from tau_js = Rsux Cjs + Rsu Csu and put in Cjs = Ctot − Cscp.

```text
tau_js = Rsux (Ctot - Cscp) + Rsu Csu
Ctot   = tau_js/Rsux + Cscp - Rsu Csu/Rsux
Ctot   = Cz + tau_js/Rsux,        Cz = Cscp - Rsu Csu/Rsux
```

With Cscp, Rcx, Rsu and Csu independent of bias, Ctot(V) against tau_js(V) over the biases is a line of slope 1/Rsux and intercept Cz. Solving the definition of Cz for Csu gives the rule of the Cscp search.

```text
Rsu Csu = Rsux (Cscp - Cz),       Csu = (Cscp - Cz) Rsux / Rsu
```

### The linear form of the corrected regression

Write y = Im(Y)/w, x = Re(Y), c = Cscp and k = Rcx Rsu Csu. Then tau_xs^2 = Rcx Cjs Rsu Csu = k (Ctot − c). Put u = w^2 (y − c) into the imaginary-part relation.

```text
y - k (Ctot - c) u     = Ctot - tau_js x
y - k Ctot u + k c u   = Ctot - tau_js x
y + k c u              = Ctot (1 + k u) - tau_js x
```

For given k and c, the left side is known at each point, and the right side is linear in the two unknowns Ctot and tau_js, with the columns (1 + k u) and (−x). k = 0 gives the plain line of cycle 1.

### The PR flag on the paper's T-to-Π example

The paper (section A new basis function) shows with a T network how the conventional basis can turn non-positive-real. Take a capacitor c from port 1 to an inner node n, a resistor r from n to port 2 and a capacitor c from n to ground, and write g = 1/r. The node equation at n gives its voltage.

```text
s c (Vn - V1) + g (Vn - V2) + s c Vn = 0
Vn = (s c V1 + g V2) / (2 s c + g)
```

The current into port 1 is I1 = s c (V1 − Vn), which gives y11 (V2 = 0) and y12 (V1 = 0).

```text
y11 = s c (s c + g) / (2 s c + g)
y12 = -s c g / (2 s c + g)
y11 + y12 = s^2 c^2 / (2 s c + g) = s^2 c^2 / (2 s c + 1/r)
```

Put s = jw and multiply by the conjugate of the denominator.

```text
y11 + y12 = -w^2 c^2 (g - 2 j w c) / (g^2 + 4 w^2 c^2)
Re(y11 + y12)   = -w^2 c^2 g / (g^2 + 4 w^2 c^2)
Im(y11 + y12)/w =  2 w^2 c^3 / (g^2 + 4 w^2 c^2)
```

The conductance is negative at every frequency above 0 and tends to −g/4 = −1/(4 r) for w r c much above 1, while Im/w tends to c/2. The paper's figure of this example lost its digits in the transcription, so these limits come from the derivation alone. Basis B takes its real part from y11.

```text
Re(y11) = w^2 c^2 g / (g^2 + 4 w^2 c^2)
```

Re(y11) is the conductance of a driving-point admittance of a passive network, so it is never negative, and basis B stays positive real. The tests ydata-5.1 to ydata-5.5 check the closed forms, the limits at w r c = 1e4, and that the PR flag marks every frequency of basis A and none of basis B.

The PR flag itself marks every frequency where the real part of a basis is negative. The report lists the flagged frequencies of both bases.

## 6. Playback, sign-off and the pending list

### Playback

`write_device` runs the cold bench on each written view at the five unseen biases and compares its basis B with the kit device's at the odd frequencies up to 50 GHz.

| Quantity | Bound |
|---|---|
| Im(Y)/ω | 5 % of the kit's value or 0.1 fF, whichever is larger |
| Re(Y) | 5 % of the kit's value or 1 µS, whichever is larger |

The printed figure is the worst ratio of error to bound over every model of the configured library, the geometries of `[vars] geometries` in `signoff/subrix.toml`. An empty library is an error. A library model that was not written leaves the playback figures unprinted, and card_params too, so their rows fail. The report band, every frequency to 100 GHz, is reported and gates nothing.

`write_device` writes and plays back every view in the work folder `build/work/CORNER/views/` first. A library view whose card check misses 5 % (at 27 °C) or whose playback ratio for Im or Re exceeds 1 then goes to the left-out folder `build/work/CORNER/left_out/`, never to the library's folder, and `params.csv` leaves it out. Before the playback figures, the flow prints one line for each such model, as in this line of test commands-17.4, whose Csu was planted 30 % low.

```text
subrix: npn13g2_nx10: left out of the library folder, card_params 30 % on Csu against 5 %, ratio 6, playback_im ratio 3.229, playback_re ratio 5.567; its view is BUILD/work/typ/left_out/npn13g2_nx10_device.sp
```

The figures still cover that model, so its rows fail until it is mended or taken out of the library with a `model:` row.

Below 20 µS the 1 µS floor governs the Re(Y) bound. On the kit data of the run in section 7 that holds at 125 of the 135 gated points at Nx = 1 (73 at Nx = 10), so a large low-band error in Re(Y) could pass the playback alone. The card_params row closes that gap, because the data are the card's own and the extracted values must come back to the card.

### The sign-off rows

`signoff run signoff/subrix.toml` runs the flows at the corners typ, bcs and wcs and judges the figures of each. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. Every row must hold at every corner. The specification's limits (kind, kit, the typ corner and the first six rows below) stand in `signoff/subrix.limits.toml`, and the corners bcs and wcs, each at 2.5 V and 27 °C with `hbt` set to its corner, in `signoff/subrix.corners.toml`. Both are copies of the project's lock that `signoff/subrix.toml` includes and that you never edit. `signoff lock` compares the copies with the lock. The project's own rows, the bench, the library and the planted faults stand in `signoff/subrix.toml`.

| Row | Figure | Limit |
|---|---|---|
| cold_leak | extract.cold_leak_na, the largest DC current of the cold bench over every bias and geometry | at most 1 nA |
| ctot_card | extract.ctot_card_err_pct, Ctot at 0.1 GHz and 0 V against the card's cjcp at the corner's multiplier, 27 °C only | at most 1 % |
| rsux_positive | extract.rsux_min_ohm, the least Rsux of any cycle or settling step of any model attempted | at least 0 Ω |
| card_params | extract.card_param_err_pct, cjs, vds, zs, Rsu and Csu against the card at the corner's multipliers and Cscp against Ctot at 0 V, 27 °C only | at most 5 % |
| playback_im | extract.playback_im_ratio | at most 1 |
| playback_re | extract.playback_re_ratio | at most 1 |
| model_misfit | extract.model_misfit_rms, the worst over the library of the full model's rms relative error at the fitted points, for the last parameter set of each model that was simulated and kept | at most 0.05, the playback's 5 % |
| nx_guard | extract.nx_guard_misses, the count of written library views that ngspice ran with an Nx other than their own instead of stopping on the guard | at most 0 |
| ladder | compliance.ladder_misflagged, the ladder points above 3·fb left unflagged, below fb/3 flagged, and the flagged points of the kit's lumped branch at Nx = 1 to 10 | at most 0 |
| scale_heldout | extract.heldout_ratio, the worst held-out Ctot of Nx = 3, 5, 7 and 9 at the unseen biases, predicted by the split on Nx = 1, 2, 4, 6, 8 and 10, over its bound of 5 % or 0.1 fF | at most 1 |

The card rows compare with the card evaluated at the corner's own multipliers, such as `vbic_cjcp` = 0.89 at bcs and 1.11 at wcs. The test kit-7.7 computes the reference Ctot at bcs and Nx = 10 by hand from the card's law cjcp = 4.56 fF·(Nx/4)^0.8·vbic_cjcp and the section's multiplier, and the code's reference agrees with it to 1e-12. The tests kit-3.19 and kit-7.6 read a section whose 16 multipliers all differ, so a multiplier taken from the wrong entry would show.

These are the figures of `make models` on this machine (section 7), one column a corner.

| Row | typ | bcs | wcs |
|---|---|---|---|
| cold_leak | 6.91808e-05 nA | 6.96179e-05 nA | 6.91877e-05 nA |
| ctot_card | 0.0111912 % | 0.0093473 % | 0.0131906 % |
| rsux_positive | 466.175 Ω | 462.186 Ω | 484.958 Ω |
| card_params | 0.153842 % | 0.100373 % | 0.0969362 % |
| playback_im | 0.00495741 | 0.00476152 | 0.00342053 |
| playback_re | 0.00999001 | 0.00423405 | 0.00415518 |
| model_misfit | 0.000329997 | 0.000200701 | 0.000172383 |
| nx_guard | 0 | 0 | 0 |
| ladder | 0 | 0 | 0 |
| scale_heldout | 0.738367 | 0.738397 | 0.737302 |

The ladder figures come from the sign-off bench `compliance`, run as `bin/subrix flows/compliance.tcl CORNER`. The nx_guard figure is 0 at each corner because ngspice refused Nx + 1 on each of the views of Nx = 1 to 9 and Nx = 9 on the Nx = 10 view.

The model_misfit, nx_guard and ladder rows are the project's own. The ladder row's limit is the one that the design states (Subrix architecture, section Sign-off), and its bench `compliance` runs `bin/subrix flows/compliance.tcl` at every corner of the sign-off. After the playback, `write_device` places each written library view once with a wrong Nx (Nx + 1, or 9 for Nx = 10) in the deck template `decks/nx_guard.sp` and runs an operating point. A run that stops on the view's guard counts as refused, a run with no error counts as a miss, and any other log is an error that stops the flow, because it decides nothing.

The model_misfit row reads the last simulated set even of a model that stopped later, so a fault that breaks the card writer, which the full-model runs use, still gives a value. A library model that ran no full-model simulation at all leaves the figure unprinted, and the row fails.

The scale_heldout row is the project's own too, with the limit that the design states. The extraction bench prints its figure. The rows table_sim and the four tie rows of the design (Subrix architecture, section Sign-off) are not configured yet, because their parts are not built. Each stands on the pending list as an `unbuilt:` row.

### Planted faults

Each fault is a patch under `tests/faults/` that `signoff` applies to a copy of the project, and its row must fail by a value outside its limit at every corner where the row runs. A row that fails only because no figure was printed does not count as a catch. The measured values come from `signoff run signoff/subrix.toml` in the `.ci/run` of a clean clone of commit ac660c9 on this machine's 8 cores, with the split inside the extraction flow. It passed every configured row at typ, bcs and wcs, caught the five row faults by value at all three corners and the command fault by its command, and ended with `SIGNOFF PASS`. Under each fault that stops the models, the flow printed `heldout_ratio has no value` with the reason, printed every other figure and exited with status 0. The values are the same as in the `.ci/run` of commit 4c175bc, held to 2 cores.

| Fault | Patch | Must fail | typ | bcs | wcs |
|---|---|---|---|---|---|
| bias sign flipped into forward bias | forward_bias.patch | cold_leak | 930.656 nA | 937.066 nA | 924.247 nA |
| basis y11 + y12 restored | basis_y11_plus_y12.patch | rsux_positive | −1659.38 Ω | −1510.37 Ω | −1577.46 Ω |
| ω replaced by f | omega_as_f.patch | ctot_card | 528.317 % | 528.317 % | 528.317 % |
| fF written with the pF suffix | pf_for_ff.patch | model_misfit | 30890.4 | 27180.7 | 29057.8 |
| Nx guard left out of the device view | nx_guard_removed.patch | nx_guard | 10 | 10 | 10 |
| area and perimeter vectors exchanged | area_perimeter_swapped.patch | the command `tclsh tests/split_check.tcl` | exit status 1, `split coefficient error above 1e-6` | | |

Under omega_as_f, Ctot comes out 2π times too large at every corner, which is 528.317 % whatever the card. Under pf_for_ff the value is that of cycle 1 of Nx = 1, and the models then stop at cycle 2 with no lumped branch. Under nx_guard_removed all ten library views ran with a wrong Nx at each corner. The basis fault's least Rsux is that of the worst of the ten geometries, so it is lower than with the library of Nx = 1 and 10.

The fault `area_perimeter_swapped` exchanges the area and perimeter vectors where `::subrix::scaling::split` forms the geometry matrix. The held-out prediction cannot see it, so it is a `[[fault]]` with a command, `tclsh tests/split_check.tcl`, which must pass on a clean copy and fail on the patched one with the line `split coefficient error above 1e-6` (section 4, "Geometry scaling"). The script printed `split_coefficient_error = 3.44169e-15` on the clean copy and 2.66667 on a copy with the patch applied by hand, where the perimeter coefficient came out as 0.11, the value of the area term, against 0.03.

### The independent fit

`make fit`, which `make check` runs after the unit tests, checks the Tcl regressions against an independent fit in Python with numpy and lmfit. Both read the committed case `tests/cases/independent_fit/npn13g2_nx10_typ.csv`, the raw basis B of npn13G2 at Nx = 10, typ and 27 °C at all 11 biases and 61 frequencies, which `tests/cases/independent_fit/write_case.tcl` wrote from the project's own cold bench. `tests/independent_fit.py` picks the fitted points, chooses each lumped branch by the rule of section 4 and fits the per-bias lines Im(Y)/ω against Re(Y), the Ctot–τjs line and the junction law on Ctot(V) with its own code. It then runs `tests/independent_fit.tcl`, which gives the same figures from the project's `branch`, `regressions` and `junction_law` with no correction term.

| Figure | Rule |
|---|---|
| lumped branch of each fitted bias, and the two branch settings | equal |
| Ctot and τjs of each fitted bias, Rsux, Cz, cjs, vds and zs | within 1 % of each other |

The script first checks itself on short cases, with values 0.99 % and 1.01 % apart in both orders and a garbled case file, and it fails on any line of the Tcl output that it cannot read. On the committed case all 25 figures agree, and the worst difference is 4.96e-07 % on vds (the `make fit` step of a `make check` run on this machine). The lumped branch at −0.5 V is the closest call. Its worst residual is 0.196 % of Ctot against the rule's 0.2 %.

### The pending list

`signoff/pending` lists everything that is not done, one row a line, each a key and a reason of three words or more. `make check` prints it, and no release is cut while it holds a row. An accuracy row (card_params, model_misfit, playback, table, scaling and tie) never stands on it, and `make check` fails if one does.

| Key | Meaning |
|---|---|
| `unbuilt:PART` | a part of the design that is not built yet, such as `unbuilt:network_view`, `unbuilt:table_check`, `unbuilt:cml_tie` or `unbuilt:temperature_corners` |
| `test:NAME` | a test case that fails and stays in as a listed miss, with the reason. This release lists three. `test:kit-8.10` expects Y12 bit-identical when Cscp is added, and ngspice moves it by 7.8e-16 relative. `test:regress-1.3` expects a square least-squares system to be refused, which the code accepts so that a line through two points is exact. `test:substrate-2.2` asks for Cscp to 1e-4 of itself where Cscp is 0.5 % of Ctot, and the settling stops at 0.1 % of Ctot |
| `model:DEVICE_nxN_CORNER` | a model taken out of the configured library, with its measured worst ratio, the point where it occurs and the error there |

A model that misses leaves `[vars] geometries` in the same commit that adds its `model:` row. `char_substrate` still extracts the models on the list, counts them in `rsux_min_ohm`, writes their views under `build/work/CORNER/left_out/` and reports them as left out, but they gate nothing else. `make check` re-measures them in a separate build folder (`flows/left_out.tcl`), so their errors stay current. This release has no `model:` row.

## 7. Results

All values in this section come from `make models` on this machine with ngspice 45, at typ, bcs and wcs and 27 °C, run from an empty cache on a clean clone of commit f0a0225. `make models` on a clean clone of commit ac660c9, with the split inside the extraction flow and the guarded views, printed the same figure of every row at every corner. The run writes `build/report/CORNER.md`, `build/report/scale.CORNER.md` and `build/models/CORNER/params.csv` for each corner. The library holds Nx = 1 to 10, and the tables give Nx = 1 and Nx = 10, the ends of the range. The values of Nx = 1 and Nx = 10 are the same as when the library held only those two. The run times come from `make bench` (subsection Run time).

### Extracted values against the card

This table is the typ corner. The column after cycle 6 (cycle 5 at Nx = 10) is the last correction cycle, before settling.

| Model | Parameter | Card | Last cycle | Settled | Error % |
|---|---|---|---|---|---|
| Nx = 1 | cjs | 1.50424 fF | 0.846183 fF | 1.50398 fF | 0.0176 |
| Nx = 1 | vds | 0.46 V | 0.935787 V | 0.460708 V | 0.154 |
| Nx = 1 | zs | 0.23 | 0.734238 | 0.230223 | 0.0969 |
| Nx = 1 | Rsu | 401 Ω | 2796.25 Ω | 400.937 Ω | 0.0158 |
| Nx = 1 | Csu | 21.5 fF | 1.51097 fF | 21.5063 fF | 0.0291 |
| Nx = 1 | Cscp | 0 | 0.656072 fF | 0 | 0 |
| Nx = 10 | cjs | 9.49111 fF | 9.4911 fF | 9.4911 fF | 4.9e-05 |
| Nx = 10 | vds | 0.46 V | 0.46 V | 0.46 V | 2.59e-06 |
| Nx = 10 | zs | 0.23 | 0.23 | 0.23 | 3.49e-05 |
| Nx = 10 | Rsu | 1301 Ω | 1301 Ω | 1301.0002 Ω | 1.71e-05 |
| Nx = 10 | Csu | 8 fF | 8.00003 fF | 8.0000 fF | 4.14e-06 |
| Nx = 10 | Cscp | 0 | 0 | 0 | 0 |

The error of Cscp is taken against Ctot at 0 V, because the card's Cscp is 0.

At bcs and wcs the card's cjs follows the corner's `vbic_cjcp`, and Rcx its `vbic_rcx` (63.08 Ω and 84.92 Ω at Nx = 1). The other substrate elements are those of typ. The table gives the settled values and their errors.

| Corner | Model | cjs | vds | zs | Rsu | Csu | Cscp | Worst error % |
|---|---|---|---|---|---|---|---|---|
| bcs | Nx = 1 | 1.33846 fF (card 1.33877) | 0.460031 V | 0.229983 | 401.093 Ω | 21.4924 fF | 0 | 0.0354, Csu |
| bcs | Nx = 10 | 8.44707 fF (card 8.44708) | 0.46 V | 0.23 | 1301 Ω | 8.00001 fF | 0 | 0.000229, cjs |
| wcs | Nx = 1 | 1.66937 fF (card 1.66971) | 0.460039 V | 0.229984 | 401.06 Ω | 21.4957 fF | 0 | 0.0202, Csu |
| wcs | Nx = 10 | 10.535 fF (card 10.5351) | 0.460001 V | 0.229999 | 1301 Ω | 8.00003 fF | 0 | 0.000843, cjs |

### Cycles and settling

| Model | Stage | Rsu | Csu | Cscp | Change or rms |
|---|---|---|---|---|---|
| Nx = 1 | cycle 1, plain regressions | 1307.55 Ω | 2.29536 fF | 0.334155 fF | |
| Nx = 1 | cycle 6, converged | 2796.25 Ω | 1.51097 fF | 0.656072 fF | change 0.000403 |
| Nx = 1 | settle, start | 2796.25 Ω | 1.51097 fF | 0.656072 fF | rms 0.218 |
| Nx = 1 | settle, step 4 | 401.01 Ω | 21.5218 fF | 0 | rms 0.000334 |
| Nx = 1 | settle, step 5, settled | 400.937 Ω | 21.5063 fF | 0 | rms 0.000319 |
| Nx = 10 | cycle 1, plain regressions | 1354.49 Ω | 6.60476 fF | 0 | |
| Nx = 10 | cycle 5, converged | 1301 Ω | 8.00003 fF | 0 | change 0.000832 |
| Nx = 10 | settle, step 1, settled | 1301 Ω | 8 fF | 0 | rms 4.58e-07 |

At the other corners Nx = 1 ends differently, and the report's cycle log gives every step.

| Corner | Model | Cycles | Settling |
|---|---|---|---|
| bcs | Nx = 1 | converged at 5, last change 0.0959 % (Rsu), Rsu 1855.66 Ω | stalled after step 4, no step lowered the misfit, rms 0.000193 |
| bcs | Nx = 10 | converged at 5, last change 0.0215 % (Rsu) | settled at step 1, rms 3.01e-06 |
| wcs | Nx = 1 | exhausted at 6, last change 41.1 % (Csu), Rsux swinging between 1492 Ω and 2505 Ω | stalled after step 4, no step lowered the misfit, rms 0.00017 |
| wcs | Nx = 10 | converged at 6, last change 0.0945 % (Rsu) | settled at step 1, rms 8.32e-06 |

A stalled settling stage keeps the step with the least misfit, and both stalled models land within 0.036 % of the card. The cycles at wcs and Nx = 1 do not converge. Their Rsux swings from cycle to cycle, and only the settling stage brings the model to the card.

Between the ends of the range the correction cycles converge less often. The table counts how the ten geometries ended.

| Corner | Cycles exhausted at 6 | Settling stalled | Worst card error of the ten |
|---|---|---|---|
| typ | Nx = 2 to 6 (last change up to 16.1 % on Csu at Nx = 2) | Nx = 2 and 4 | 0.154 %, vds at Nx = 1 |
| bcs | Nx = 2 to 6 (up to 1.42 % on Csu) | Nx = 1, 2 and 6 | 0.100 %, vds at Nx = 4 |
| wcs | Nx = 1, 2, 3, 4, 6, 8 and 9 (up to 41.1 % on Csu at Nx = 1) | Nx = 1, 2, 4 and 6 | 0.0969 %, vds at Nx = 4 |

Every model still settles within 0.16 % of the card, and the report's cycle log gives each step.

### Figures

| Figure | Corner | Value | Where |
|---|---|---|---|
| cold_leak_na | typ | 6.91808e-05 | Nx = 10 |
| cold_leak_na | bcs | 6.96179e-05 | Nx = 10 |
| cold_leak_na | wcs | 6.91877e-05 | Nx = 10 |
| ctot_card_err_pct | typ | 0.0111912 | Nx = 10, Ctot 9.49004 fF against 9.49111 fF |
| ctot_card_err_pct | bcs | 0.0093473 | Nx = 10, Ctot 8.4463 fF against 8.44708 fF |
| ctot_card_err_pct | wcs | 0.0131906 | Nx = 10, Ctot 10.5337 fF against 10.5351 fF |
| rsux_min_ohm | typ | 466.175 | Nx = 1, settling step 3 (Rsu 392.175 Ω plus Rcx 74 Ω) |
| rsux_min_ohm | bcs | 462.186 | Nx = 1, settling step 3 (Rsu 399.106 Ω plus Rcx 63.08 Ω) |
| rsux_min_ohm | wcs | 484.958 | Nx = 1, settling step 3 (Rsu 400.038 Ω plus Rcx 84.92 Ω) |
| model_misfit_rms | typ | 0.000329997 | Nx = 6, settling step 2 (0.0003185 at Nx = 1, 4.585e-07 at Nx = 10) |
| model_misfit_rms | bcs | 0.000200701 | Nx = 2, settling step 3 (0.0001927 at Nx = 1, 3.011e-06 at Nx = 10) |
| model_misfit_rms | wcs | 0.000172383 | Nx = 3, settling step 2 (0.00017 at Nx = 1, 8.318e-06 at Nx = 10) |
| card_param_err_pct | typ | 0.153842 | Nx = 1, vds |
| card_param_err_pct | bcs | 0.100373 | Nx = 4, vds |
| card_param_err_pct | wcs | 0.0969362 | Nx = 4, vds |
| playback_im_ratio | typ | 0.00495741 | Nx = 6, Vsc −0.75 V, 0.112 GHz |
| playback_im_ratio | bcs | 0.00476152 | Nx = 4, Vsc −2.25 V, 44.7 GHz |
| playback_im_ratio | wcs | 0.00342053 | Nx = 3, Vsc −0.25 V, 0.112 GHz |
| playback_re_ratio | typ | 0.00999001 | Nx = 6, Vsc −0.75 V, 5.62 GHz |
| playback_re_ratio | bcs | 0.00423405 | Nx = 6, Vsc −2.25 V, 8.91 GHz |
| playback_re_ratio | wcs | 0.00415518 | Nx = 3, Vsc −0.25 V, 8.91 GHz |
| heldout_ratio (bench scale) | typ | 0.738367 | Nx = 3, Vsc −2.25 V, 2.3202 fF predicted against the kit's 2.4091 fF |
| heldout_ratio (bench scale) | bcs | 0.738397 | Nx = 3, Vsc −2.25 V, 2.065 fF predicted against the kit's 2.1441 fF |
| heldout_ratio (bench scale) | wcs | 0.737302 | Nx = 3, Vsc −0.25 V, 3.5048 fF predicted against the kit's 3.639 fF |

At Nx = 10 the worst playback ratios are 9.062e-06 for Im(Y)/ω and 1.414e-05 for Re(Y) at typ, 4.472e-05 and 8.735e-05 at bcs, and 0.000155 and 0.0002674 at wcs, all at −0.25 V.

### Geometry scaling

The split of section 4 ran at each corner on the models of Nx = 1, 2, 4, 6, 8 and 10 (`build/report/scale.CORNER.md`). The condition number of [A P] is 20.67.

| Corner | cjs_a at 0 V | cjs_p at 0 V | cjs_a at −2.5 V | cjs_p at −2.5 V | Law of cjs_a | Law of cjs_p | heldout_ratio |
|---|---|---|---|---|---|---|---|
| typ | 0.11186 fF/µm² | −0.0582068 fF/µm | 0.0729008 fF/µm² | −0.0379405 fF/µm | 0.11186 fF/µm², vd 0.4597 V, z 0.2299 | negative at every bias, no law | 0.738367 |
| bcs | 0.0995618 fF/µm² | −0.0518183 fF/µm | 0.0648818 fF/µm² | −0.0337674 fF/µm | 0.0995618 fF/µm², vd 0.4597 V, z 0.2299 | negative at every bias, no law | 0.738397 |
| wcs | 0.124165 fF/µm² | −0.0646088 fF/µm | 0.0809136 fF/µm² | −0.0420985 fF/µm | 0.124165 fF/µm², vd 0.4597 V, z 0.23 | negative at every bias, no law | 0.737302 |

The held-out errors at typ, here at −0.25 V, are nearly the same at every unseen bias and at every corner, because the card's junction law multiplies every geometry alike.

| Nx | Predicted | Kit | Error | Ratio to the bound |
|---|---|---|---|---|
| 3 | 3.1574 fF | 3.2783 fF | −3.69 % | 0.7379 |
| 5 | 4.7565 fF | 4.9332 fF | −3.58 % | 0.7164 |
| 7 | 6.3556 fF | 6.4568 fF | −1.57 % | 0.3137 |
| 9 | 7.9547 fF | 7.8944 fF | +0.763 % | 0.1525 |

As a second computation, a numpy least-squares split on the same A and P of the card's law alone, 4.56 fF·(Nx/4)^0.8/(1 − V/0.46)^0.23, predicts 2.3206 fF at Nx = 3 and −2.25 V against the law's 2.4092 fF, a ratio of 0.735357 at every unseen bias, which test scaling-8.2 also gets from `char_scaling` on synthetic models of that law. The flow at typ gives 2.3202 fF against the kit's 2.4091 fF. Both agree with the law to 0.02 %, and those small offsets, taken on a difference of 0.089 fF, make the kit's ratio of 0.738367 about 0.4 % larger.

The split passes the held-out row, but it is a straight line in Nx through the card's (Nx/4)^0.8, and it misses the fitted geometries at the ends by more than it misses the held-out ones. At 0 V its error against the fitted models is +14.5 % at Nx = 1, −0.506 % at Nx = 2, −4.1 % at Nx = 4, −2.65 % at Nx = 6, −0.417 % at Nx = 8 and +1.92 % at Nx = 10, at each corner to three digits. So do not use cjs_a and cjs_p as a scalable model below Nx = 2. The library's own model of each Nx is the one to use.

The straight lines of Rsu and Csu in Nx come back to the card's lines within 0.1 % in every coefficient.

| Corner | Rsu fitted | Csu fitted | Worst error of the lines against the extracted values |
|---|---|---|---|
| typ | 301.04 + 99.997·Nx Ω | 23 − 1.5001·Nx fF | 0.0238 % (Rsu, Nx = 1), 0.0428 % (Csu, Nx = 4) |
| bcs | 301.15 + 99.985·Nx Ω | 22.992 − 1.4991·Nx fF | 0.0163 % (Rsu, Nx = 4), 0.0187 % (Csu, Nx = 4) |
| wcs | 301.07 + 99.994·Nx Ω | 22.996 − 1.4996·Nx fF | 0.00489 % (Rsu, Nx = 6), 0.00997 % (Csu, Nx = 5) |

The card's lines are 301 + 100·Nx Ω (Rsub plus rs) and 23 − 1.5·Nx fF at every corner.

### PR flags of basis A

| Model | Vsc | Basis A negative | Basis B negative |
|---|---|---|---|
| Nx = 1 | every bias | none to 100 GHz | none |
| Nx = 10 | 0 V | 2 points, 89.1 to 100 GHz | none |
| Nx = 10 | −0.25 to −1.0 V | 3 points, 79.4 to 100 GHz | none |
| Nx = 10 | −1.25 to −2.5 V | 4 points, 70.8 to 100 GHz | none |

The table is the typ corner. At bcs, where cjcp is 11 % lower, Nx = 10 has 1 to 3 negative points of basis A from 79.4 to 100 GHz, and at wcs 4 to 5 from 63.1 to 100 GHz. Nx = 1 has none at either corner, and basis B has none anywhere. Between the ends, at typ, basis A first turns negative at −2.5 V from Nx = 3 (2 points from 89.1 GHz) and at 0 V from Nx = 7 (the point at 100 GHz), and at −2.5 V every geometry from Nx = 4 up has 4 points from 70.8 GHz. The report's PR flag table gives every geometry and bias.

### Compliance flags

No point of basis B is flagged, at any bias of any of the ten models and at any corner (report section Compliance, 0 of 671 points each). The sign-off bench `compliance` flagged none of the 6710 points of the kit's basis B at Nx = 1 to 10, none of the card network's, and the ladder of record from 12.6 to 100 GHz, at typ, bcs and wcs alike, so `ladder_misflagged` was 0 at each corner. Section 4 gives the margins of every corner.

### Run time

`make bench` ran ten times at commit deca064 on this machine, which has 8 cores. Each run extracted Nx = 1 and Nx = 10 on 2 workers with up to 4 ngspice runs each. The table gives the fifth run as printed, and the range of the ten runs.

| Model | Method Tcl CPU | ngspice | Decks | Tcl/ngspice, fifth run | Tcl/ngspice, ten runs |
|---|---|---|---|---|---|
| Nx = 1 | 0.90 s | 1.33 s | 27, all simulated | 0.676 | 0.582 to 0.716, median 0.645 |
| Nx = 10 | 0.33 s | 0.38 s | 10, all simulated | 0.877 | 0.667 to 0.903, median 0.851 |

The Tcl time of each model stays below its ngspice time in every run, so the target of a ratio of 1 or less is met. The aim of 0.1 is not. In a profile run most of the Tcl time went to the handling of the trial runs, about 15 to 20 ms a deck for writing the card and the deck, checking the run and reading its tables, against some 40 ms of ngspice. The same bench with the method files of commit dbec195 gave ratios of 8.59 at Nx = 1 and 29 at Nx = 10.

`make bench BENCH_NX="1 2 3 4 5 6 7 8 9 10"` at the same commit extracted the ten geometries on 8 workers with one ngspice run each.

| Figure | Value |
|---|---|
| wall time of `char_substrate` | 3.50 s |
| sum of the models' times, method Tcl CPU plus ngspice | 13.66 s |
| wall time over the sum | 0.256, below a third |
| Tcl/ngspice of the ten models | 0.642 (Nx = 1) to 0.962 (Nx = 9) |

## 8. Limits and known weaknesses

- The release runs at 27 °C only. The device view refuses any other temperature, because the back-mapping of cjcp and ps through VBIC's temperature equations is not built (`unbuilt:temperature_corners`).
- The corners are the plain sections hbt_typ, hbt_bcs and hbt_wcs at 27 °C. At 125 °C the cold bench of hbt_bcs at Nx = 6 and Nx = 7 prints a singular matrix between two gmin stepping blocks, where the log check refuses it, and the largest current of the other runs reaches 0.465 nA, nearly half the leak limit (test deck-6.13). Both stand with the temperature corners on the pending list.
- At wcs and Nx = 1 the correction cycles do not converge. Rsux swings between 1492 Ω and 2505 Ω from cycle to cycle, the cycles end exhausted at 6, and only the settling stage brings the model within 0.02 % of the card. At bcs and wcs the settling of Nx = 1 ends stalled after step 4.
- `read_corner_section` compares the section name in the header with the corner's as written, so a header that loads `HBT_BCS` in upper case is refused although ngspice would read it.
- ngspice's message for a wrong Nx on a device view reads "unknown parameter (inf)" on element `r.x1.rnx_must_be_10`, and only the element's name tells you the cause (tests kit-8.9 and kit-8.24). The guard relies on an instance's Nx overriding the view's `.param` default, which was measured with ngspice 45 and the kit's `.spiceinit` only, with no compatibility mode set.
- The view's card keeps the kit's corner multipliers, such as `vbic_cje` and `vbic_rcx`, while cjcp is fixed at its extracted value. The corner guard holds the view to the multipliers of its own corner within 1e-9 of each value, so it cannot tell two sections whose multipliers are all equal. ngspice names only the guard element, such as `r.x1.rcorner_must_be_typ`, when it stops.
- A model whose correction cycles reach 6 without converging, or whose settling ends unsettled or stalled, is still written to the library folder when its card check and playback hold. The flow's output and the report's cycle log say so in words, so read them before you use a new model.
- `bin/subrix` checks a flow for complete commands and known command names at the top level before it runs any of it. A command name made by substitution, a misspelled command inside a `proc` or an `if` body, and a syntax error inside one word, such as `puts "a"b`, are found only when that command runs.
- The cache's digests find a file that changed after it was stored. They do not find a file that was edited together with its marker, and a file that changes between the check and the read of the same run is not seen.
- The compliance thresholds were chosen on the bench's band of 0.1 to 100 GHz and hold there only. Beyond it the card network at typ and Nx = 1 turns toward 1/Rcx and is flagged from 1.58 to 3.16 THz (test compliance-3.4). The slope margin to the ladder is 0.055, so a ladder with a shallower approach to −1 could be missed near 80 GHz.
- The log check accepts a singular matrix inside a completed gmin stepping block on the strength of the operating point's result. A homotopy that completes on a wrong solution with currents under the leak limit would pass it, and only the extraction and the playback would see the data.
- The Tcl half of the independent fit reads the case with the project's readers, which do not know the bench's grid, so it accepts a case with one frequency left out at every bias. Only the Python half refuses such a case.
- The Tcl/ngspice ratio leaves a margin of only about 10 % at Nx = 10 and 4 % at Nx = 9, and the CPU time of a model varies by some 20 % from run to run on this machine. A slower Tcl or a faster ngspice can push it past 1.
- The recorded ngspice time of a deck is the wall time of the run that stored it, under whatever load that run had, and a warm run reports it again. The bench therefore runs in a fresh build folder. CPU time counts in clock ticks of 10 ms, and a deck used twice by one model counts once.
- A failed pool keeps its workers' folders `build/run/MODEL.PID.N` for their logs, and the next run on the build folder removes them, because their process has ended. Copy a log away before you run again.
- Between the ends of the range the correction cycles often end exhausted at 6 (five of the ten geometries at typ and bcs, seven at wcs), and the settling stage of two to four geometries a corner ends stalled. Every model still settles within 0.16 % of the card (section 7, "Cycles and settling").
- The area and perimeter split passes the held-out row with 0.738 at every corner, but it is a straight line in Nx through the card's (Nx/4)^0.8. It misses the fitted model of Nx = 1 by 14.5 % at 0 V, and the row judges only the held-out geometries Nx = 3, 5, 7 and 9. The TRANS formulas hold for the PCell's default parameters only, which is all that the KLayout test draws.
- The extraction flow always extracts Nx = 1 to 10 for the split, so a library of a few geometries costs the run time of all ten.
- A trial card's operating point can warn of a singular matrix outside a gmin stepping block, or fail its dynamic gmin stepping before true gmin stepping completes, and the log check then stops the whole run. It was seen at wcs and Nx = 1 from 2.5 and 5 MHz, and at bcs and Nx = 1 from 0.1 GHz with a settling step of 1e-2. Which card trips it changes with any change of the method's path, so a change of the method may meet it at the standard band too.
- The view guards Nx, le and El, but not Ny and we, which no card of the kit reads.
- Two `bin/corners` runs of the same flow and corner in one folder write the same log, so one may print the other's output.
- The held-out reference is the kit's Im(Y)/ω at 0.1 GHz, which stands for Ctot to about 0.01 % (the ctot_card figures).
- The network subcircuit, the admittance table and its check, the round-off, optimiser and substrate-port studies, the CML tie, the MOS junctions, the report's error histograms and the table and tie faults are not built. Each stands on `signoff/pending`, together with the listed misses `test:kit-8.10`, `test:regress-1.3` and `test:substrate-2.2`.
