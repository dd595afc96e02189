# Subrix

Subrix characterises the collector–substrate network of the IHP SG13G2 npn13G2. It runs the kit's device in cold mode (Vbe = 0, the collector reverse biased against the substrate) through ngspice S-parameter sweeps, fits the lumped substrate network of the paper "Extraction of the substrate complex for HBT/BJT transistors" to the basis y11 + j·Im(y12), and writes a device view for timing decks. Every view is checked against fresh ngspice runs of the kit.

The network sits between the collector c and the substrate s.

| Element | Meaning | Source |
|---|---|---|
| Cscp | trench capacitance from c to s | extracted |
| Rcx | series resistance to the junction | the card's rcx + rbp |
| Cjs(V) = cjs/(1 − V/vds)^zs | substrate junction | extracted |
| Rsu parallel to Csu | substrate below the junction | extracted |

The tool is a Tcl command set. You drive it with a flow file, as you would a production characteriser. `doc/user_guide.md` explains the commands, the method and its figures.

## Commands

You need the ihp-sg13g2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 and the `signoff` command on the path. Tcl and tcllib are installed from Debian when missing. These two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make models` | characterises npn13G2 at Nx = 1 and Nx = 10 at the typical corner into `build/models/typ/` and writes `build/report/typ.md` |
| `make check` | runs the unit tests, prints `signoff/pending`, re-measures any model left out of the library, and ends with `signoff run signoff/subrix.toml` |

`make check` is what CI runs, through `.ci/run`.

## Outputs

| File | Contents |
|---|---|
| `build/models/typ/npn13g2_nxN_device.sp` | subcircuit `npn13g2_nxN_device` (ports c b e bn): the kit's npn13G2 with Nx fixed inside, cjcp, ps, ms, Rsub and Csub replaced and Cscp added |
| `build/models/typ/params.csv` | one row per model, the card's values beside the extracted ones |
| `build/report/typ.md` | PR flags, card comparison, cycle log and playback errors |

## Sign-off

The project's sign-off is the `signoff` tool on this machine, configured in `signoff/subrix.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`. That file also lists every part of the design that is not built yet, so no release is cut while it holds a row.

| Row | Figure | Limit |
|---|---|---|
| cold_leak | largest DC current of the cold bench | at most 1 nA |
| ctot_card | Ctot at 0.1 GHz and 0 V against the card's cjcp | at most 1 % |
| rsux_positive | least Rsux of any cycle of any model | at least 0 Ω |
| card_params | extracted values against the card (Cscp against Ctot) | at most 5 % |
| playback_im | worst Im(Y)/ω error over its bound at unseen biases | at most 1 |
| playback_re | worst Re(Y) error over its bound at unseen biases | at most 1 |
