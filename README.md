# Subrix

Subrix characterises the collector–substrate network of the IHP SG13G2 npn13G2. It runs the kit's device in cold mode (Vbe = 0, the collector reverse biased against the substrate) through ngspice S-parameter sweeps, fits the lumped substrate network of the paper "Extraction of the substrate complex for HBT/BJT transistors" to the basis y11 + j·Im(y12), and writes three views of it. The device view is for timing decks, the network view is the network alone as a subcircuit, and the admittance table gives its Y(f, V) for back ends that read tables. The device view is played back against fresh ngspice runs of the kit, and the table against fresh ngspice runs of the network view. The network view and the table hold the network alone. Played back against the kit, their Re(Y) fails the playback bound above a few GHz at every corner, so re-simulate the device view where you need the device's own admittance.

The network sits between the collector c and the substrate s.

| Element | Meaning | Source |
|---|---|---|
| Cscp | trench capacitance from c to s | extracted |
| Rcx | series resistance to the junction | the card's rcx + rbp |
| Cjs(V) = cjs/(1 − V/vds)^zs | substrate junction | extracted |
| Rsu parallel to Csu | substrate below the junction | extracted |

The tool is a Tcl command set. You drive it with a flow file, as you would a production characteriser. The Subrix user guide, `doc/user_guide.md`, explains the design, the commands and the method, and the results page, `doc/results.md`, gives the figures of the library. Subrix internals, `doc/internals.md`, describes the cache, the workers, the source floors and the inner tolerances for developers.

## Commands

You need the ihp-sg13g2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45, python3 and the `signoff` command on the path. Tcl, tcllib, tcllib's compiled accelerators (tcllib-critcl) and python3-venv are installed from Debian when missing, and set-up checks again after each install and stops with a line that names what is still missing. Both commands create the virtual environment `build/venv` and install the pinned numpy and lmfit of `tests/python-requirements.txt` into it from PyPI, for the independent fit of the tests. These two commands do all the set-up on a fresh machine.

`make models` does not use KLayout, so its set-up passes without it. The unit tests of `make check` need it, because `tests/geometry.test` draws the kit's npn13G2 PCell with `klayout -b` to check the area and perimeter formulas of the geometry scaling. Without KLayout on the path, set-up says so, and those tests fail rather than being skipped. The Makefile sets `PDK_ROOT` to `/opt/pdk` when you leave it unset. Set-up refuses a `PDK_ROOT` that is set but empty, and `bin/subrix` outside make refuses an unset one.

| Command | What it does |
|---|---|
| `make models` | characterises npn13G2 at Nx = 1 to 10 at the HBT corners typ, bcs and wcs, one flow a corner side by side, into `build/models/CORNER/` and writes `build/report/CORNER.md`. In the same flow it splits Ctot into area and perimeter terms and writes `build/report/scale.CORNER.md` |
| `make check` | runs the unit tests and the independent Python fit, prints `signoff/pending`, re-measures any model left out of the library, and ends with `signoff run signoff/subrix.toml` |

`make models CORNERS=bcs` characterises one corner, and `CORNERS="typ wcs"` two. An empty `CORNERS`, or one that names a corner twice, stops `make models` with a message before any flow starts. Each flow's output goes to `build/log/extract.CORNER.txt`, which `make models` prints under the corner's name once the flow ends. The log of an earlier run is removed before the flow starts, and a build folder that you cannot write stops the run before any flow starts. `make check` is what CI runs, through `.ci/run`. `make bench` extracts Nx = 1 and Nx = 10 in the fresh build folder `build/bench` and prints each model's Tcl CPU time against its ngspice time. It gates nothing.

`define_device` takes each subcircuit's geometry range from its card's comment block, and the cold bench places the declared subcircuit. `define_bench` refuses a start below 10 MHz and a sweep with fewer than 6 fitted points a bias, because below them the method was not measured to reach the card at every corner. The user guide gives both rules in section 2 and the runs behind the first in section 4, "The settling stage".

`char_substrate` extracts each model in a worker process of its own, through the same job list as the ngspice runs. `set_var jobs N` caps the processes that one flow keeps busy, and empty means `nproc`. A flow with cap N runs min(N, models) model workers, and each worker runs at most N divided by the worker count ngspice runs at once. From make you set the same cap with the `JOBS` variable, such as `make models JOBS=2`. make exports it as `SUBRIX_JOBS`, and every flow under `flows/` passes it to `set_var jobs`. Every count is read as a decimal, so `JOBS=010`, `JOBS=0x4` or `Nx 010` stop the run with a message that names the value.

Without `JOBS`, `make models` gives each of its three flows `nproc` divided by three, and at least 1. On 8 cores each flow has a cap of 2, so it runs 2 model workers with one ngspice run each. At most 6 ngspice runs and 6 workers are then busy at once. Counting `bin/corners`, each flow's `bin/subrix` and `xargs`, and for each worker its job shell, its `tclsh`, its `xargs`, the shell of its run and ngspice, that is 37 processes below make. The peak sampled every 0.3 s during `make models` on a clean clone of commit 0b90a87 was 36 processes, 6 of them ngspice.

`signoff` starts every command with `OMP_NUM_THREADS=1`, and `nproc` honours that variable. Each flow that `signoff` runs therefore has a cap of 1, with one model worker and one ngspice run, and `signoff` itself runs its benches and planted faults side by side. `signoff` keeps the environment, so a `JOBS` that you give `make check` reaches those flows as well.

When you kill a run, even with SIGKILL, no new ngspice run or model worker starts, and the runs that are going end with their own deck. Two flows may share one build folder. Each run works in a folder of its own, `build/run/KEY.PID.N`, and a finished run enters the cache `build/cache/KEY` by a single rename.

## Unit tests, misses and releases

`make check` prints a `FAILED` line for each unit test that fails, and then says whether the tests pass. A test that fails and stands on `signoff/pending` under a `test:` row is a listed miss. The tests still pass with it, and its row says why it fails. Any other failure fails the tests.

A listed miss, a `model:` row or an `unbuilt:` row on `signoff/pending` means that the design is not complete. `SIGNOFF PASS` then signs off what is built and judged, but no release is cut until the file is empty.

## Outputs

| File | Contents |
|---|---|
| `build/models/CORNER/npn13g2_nxN_device.sp` | subcircuit `npn13g2_nxN_device`, the kit's npn13G2 with Nx fixed inside, cjcp, ps, ms, Rsub and Csub replaced and Cscp added |
| `build/models/CORNER/npn13g2_nxN_network.sp` | subcircuit `npn13g2_nxN_network` with the ports c and s, the network alone with its junction as a diode. Decks that place it set `.option gmin=1e-20` |
| `build/models/CORNER/npn13g2_nxN_table.csv` | the network's Y(f, V) with the columns vsc_v, freq_hz, re_y_s, im_y_s and c_f (Im(Y)/ω), on a grid refined until linear interpolation in Vsc and log10(f) holds at every midpoint |
| `build/models/CORNER/params.csv` | one row per model of the library folder, the card's values beside the extracted ones, in SI units (table below) |
| `build/work/CORNER/left_out/` | the left-out folder: views and tables of the geometries outside the configured library, and of library models that missed their card check or playback bound |
| `build/report/CORNER.md` | PR flags, compliance flags, card comparison, cycle log, playback errors, table grids and checks, and run times |
| `build/report/scale.CORNER.md` | drawn area and perimeter, the split Ctot = cjs_a·A + cjs_p·P at every bias, the held-out predictions and the fits of Rsu and Csu against Nx |
| `doc/results.md` | the results page, which `make results` writes from the reports of every corner (section "Results page" below) |

Every value of `params.csv` is in SI units, and the column names say which quantity each holds.

| Columns | Unit |
|---|---|
| `cjs_card`, `cjs_extracted`, `Csu_card`, `Csu_extracted`, `Cscp_card`, `Cscp_extracted` | F |
| `vds_card`, `vds_extracted` | V |
| `zs_card`, `zs_extracted` | none, the grading exponent |
| `Rcx_ohm`, `Rsu_card`, `Rsu_extracted` | Ω |
| `temperature_c` | °C |

A library model reaches the library folder only when its card check (5 %, at 27 °C) and its playback (ratio at most 1 for Im and Re) both hold. Otherwise its view goes to the left-out folder, and the flow prints one line that names the model, each missed figure and its ratio, before the playback figures. Those figures still cover every model of the configured library, so the missed model fails its rows.

The models folder holds the views of the last run only. A view that an earlier run wrote and this run did not is removed, and the run prints its path. Only a file whose first line says that Subrix wrote it as that device's view or table is ever replaced or removed. Any other file under a view's name, such as a view that you wrote by hand, stops the run before anything is written, and the message names the file.

## Results page

`doc/results.md` holds the figures of the library. You do not edit it. After `make models` on a clean checkout, `make results` writes it from `build/report/CORNER.md` and `build/report/scale.CORNER.md` of each corner of `CORNERS`. Each report names the commit and the command of its run, and `make results` refuses a report made on a tree with uncommitted changes, reports of different commits and a corner whose reports are missing. Commit the page after the code that it describes, so that its title line names that commit.

## Using a device view

A view has the kit device's four ports, in the kit's order.

| Port | Node |
|---|---|
| c | collector |
| b | base |
| e | emitter |
| bn | substrate |

The bench gives the reverse bias as Vsc, the voltage of the substrate against the collector. Vsc = −1 V puts the collector at +1 V, with b, e and bn at 0 V. The biases run from 0 V to −2.5 V, so the collector–substrate junction is never forward biased.

A view keeps the kit's corner multipliers, such as `vbic_cje`, in its card, so a deck that uses it first loads the kit's cornerHBT section of the corner that the view was written for. Without that line, ngspice stops with `Undefined parameter [vbic_cje]`. The view refuses another corner's section. It holds the multipliers of its own corner, and under another corner's section ngspice stops on its guard element `Rcorner_must_be_CORNER`. It also runs under its own corner's mismatch section, such as `hbt_typ_mismatch`, whose multipliers are the same, and there it draws none of the kit's mismatch.

The view fixes every geometry parameter of the kit's subcircuit at the value that it was made with, and guards each one. Give the instance no Nx, le or El, or the view's own values. Any other Nx stops ngspice on `Rnx_must_be_N`, any other le on `Rle_must_be_VALUE` and any other El on `Rel_must_be_VALUE`.

The deck below places a typ view as the cold bench does and measures what the playback compares. The collector is on port 1 and the base on port 2, the emitter and substrate are at 0 V, and the collector carries +1 V, which is Vsc = −1 V. Basis B is y11 + j·Im(y12), and Im(B)/ω is the total collector–substrate capacitance Ctot.

```spice
* Basis B of a typ view at Vsc = -1 V
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include build/models/typ/npn13g2_nx10_device.sp
.option gmin=1e-20
X1 c b 0 0 npn13g2_nx10_device
Vc c 0 dc 1 ac 1 portnum 1 z0 50
Vb b 0 dc 0 ac 1 portnum 2 z0 50
.control
sp dec 20 1e8 1e11
let basis_b = y_1_1 + j(imag(y_1_2))
let ctot = imag(basis_b) / (2 * pi * frequency)
print frequency[0] real(basis_b)[0] ctot[0]
quit
.endc
.end
```

Replace `/opt/pdk` with your `$PDK_ROOT`, because ngspice does not expand it in a `.lib` line. Keep `.option gmin=1e-20`, because ngspice puts gmin across every junction, and its default of 1e-12 S is 0.55 % of Re(Y) at 0.1 GHz and Nx = 1. Run on a view of commit 3b6b768 with ngspice 45, the deck printed Re(B) = 2.830762e-08 S and Ctot = 7.276412 fF at 0.1 GHz. In a timing deck you place the view as any kit device, `X1 c b e s npn13g2_nx10_device`, with its substrate node on your substrate net.

## Using the network view and the table

You place a network view as `X1 COLLECTOR SUBSTRATE npn13g2_nx1_network`. It needs no kit section, and any Nx other than its own stops ngspice on its guard `Rnx_must_be_N`. Set `.option gmin=1e-20`, because ngspice puts gmin across the view's diode. A back end reads the table by linear interpolation in vsc_v and in log10(freq_hz), on re_y_s and on c_f separately, and never outside the grid. The package's `::subrix::table::read_csv` and `::subrix::table::lookup` do exactly that. The user guide, section 3, gives a deck and a lookup example.

## Sign-off

The project's sign-off is the `signoff` tool on this machine, configured in `signoff/subrix.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`. That file also lists every part of the design that is not built yet, so no release is cut while it holds a row.

The limits of the specification and its corner typ are locked in `signoff/subrix.limits.toml`, and the corners bcs and wcs in `signoff/subrix.corners.toml`. Both are copies of the project's lock that `signoff/subrix.toml` includes. Every row must hold at typ, bcs and wcs, and every planted fault must be caught at each of them. The project's own rows and the planted faults stand in `signoff/subrix.toml`.

| Row | Figure | Limit | Source |
|---|---|---|---|
| cold_leak | largest DC current of the cold bench | at most 1 nA | locked |
| ctot_card | Ctot at 0.1 GHz and 0 V against the card's cjcp | at most 1 % | locked |
| rsux_positive | least Rsux of any cycle of any model | at least 0 Ω | locked |
| card_params | extracted values against the card (Cscp against Ctot) | at most 5 % | locked |
| playback_im | worst Im(Y)/ω error over its bound at unseen biases | at most 1 | locked |
| playback_re | worst Re(Y) error over its bound at unseen biases | at most 1 | locked |
| model_misfit | worst rms relative error of the full model at the fitted points, for the last simulated set of each library model | at most 0.05, the playback's 5 % | project |
| nx_guard | written library views that ngspice ran with an Nx other than their own | at most 0 | project |
| ladder | points of the 64-section RC ladder and of the kit's lumped branch that the distributed-substrate flag marks wrongly | at most 0 | project |
| table_sim | worst relative error of re_y_s, im_y_s and c_f of each library table against ngspice runs of its network view at every table point | at most 0.1 % | project |
| scale_heldout | printed by the extraction flow, the worst held-out Ctot of Nx = 3, 5, 7 and 9, predicted by the area and perimeter split on Nx = 1, 2, 4, 6, 8 and 10, over its bound of 5 % or 0.1 fF | at most 1 | project |
