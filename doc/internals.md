# Subrix internals

This document is for you when you change Subrix or need to know how a run uses the machine. It covers the run folders and the cache, the model workers, the columns of the run time section, the floors of the source files and the inner tolerances of the extraction. The Subrix user guide covers the use of the tool.

## 1. Runs and the cache

Each ngspice run gets its own folder with a copy of the kit's `.spiceinit`, `PDK=ihp-sg13g2` and one thread, and a pool of `jobs` workers runs the decks through `xargs`. A run is keyed by the SHA-256 of its deck, which carries the SHA-256 of every file that it includes, so a changed kit file or netlist gives a new key. A good run is kept under `build/cache/KEY/`. A run that fails, prints an ngspice error, or writes a NaN or a short file is never cached and stops the flow with the deck's path.

Run folders are private to their process, `build/run/KEY.PID.N`. A finished run enters the cache by one rename with `mv -T`, which fails when the entry exists, and the run then checks that entry and drops its copy. Two flows on one build folder may therefore run the same deck at once. Tcl's `file rename` is not used, because it moves a folder into an existing one instead of failing. Every job line first tests that the run's main process, named in `SUBRIX_OWNER` by its PID and start time, still runs, so after the main process ends `xargs` starts no further line.

Each cache folder ends with a marker file `complete`, written last, that lists the SHA-256 of every other file in the format of `sha256sum -c`. Every hit is checked against it, and a changed, missing or unlisted file or a damaged marker stops the run with a message that tells you to remove the folder. The wall time of each ngspice run is kept in `run_time_ns` under the digests, so a warm run still knows what each deck cost. A cache of an older release, without digests or run times, is refused on its first hit, so remove `build/cache` once after you upgrade. Without the accelerators of tcllib-critcl, tcllib's SHA-256 reads only about 350 kB/s, and the report's run time section says which code ran.

## 2. Models in parallel

`char_substrate` runs the kit's cold bench for every geometry in one batch and then extracts each model in a worker process of its own, `bin/extract_model`. The worker reads a job file that holds all it needs as Tcl lists, which keep every double to the last digit, and writes its result in its folder `build/run/MODEL.PID.N`. With J the value of `jobs` and M models, Subrix runs min(M, J) workers at once, each with at most floor(J / workers) ngspice runs at once and never fewer than one, so the run never keeps more than J processes busy.

| jobs J | models M | workers at once | ngspice runs of each worker at once |
|---|---|---|---|
| 8 | 2 | 2 | 4 |
| 8 | 10 | 8 | 1 |
| 1 | any | 1 | 1 |

Every model returns before anything of it is printed, so a parallel run gives the parameters of `set_var jobs 1` to the last digit (test pool-5.2). A model whose extraction stops is a result, which carries its status, cycle and value into the report and the figures. Only a failed worker stops the run, one that exits with an error, is killed, leaves no result or a garbled one, or whose ngspice run fails. The message names the model, the cause and the worker's log. `char_substrate` first forgets any earlier results of the device, so `write_device` never takes a stale model after a failed run.

## 3. The run-time bench

`make bench` prints the run time section that the report also holds. The section names the build folder, workers, `nproc` and SHA-256 code, gives the columns below for each model, and ends with the wall time of `char_substrate` against the sum of the models' times. The command and commit stand in the Run section of the report, `build/bench/report/typ.md`.

| Column | Meaning |
|---|---|
| method Tcl CPU s | CPU time of the model's worker during the extraction, from `/proc/self/stat`, without ngspice |
| worker Tcl CPU s | the same for the worker's whole process |
| ngspice s | the recorded wall time of every deck that the model used, cache hits included |
| decks (simulated) | the count of those decks, and in brackets those that this run simulated |
| Tcl/ngspice | method Tcl CPU over ngspice time |
| worker wall s | wall time of the worker |

Nothing gates on these times. CPU time counts in ticks of 10 ms, and a deck used twice by one model counts once. The results page gives the run times of the `make models` run that it reads.

## 4. The floors of lib/subrix

The files of `lib/subrix/` stand on floors. A file calls only files on lower floors, or files of its own floor listed before it. The loader files `subrix.tcl` and `pkgIndex.tcl` stand outside the floors.

| Floor | Files | What they hold |
|---|---|---|
| 1 | `text.tcl` | the decimal number reader, text files, quoting of names in messages, the `subrix:` printer, model names and the build folder |
| 2 | `ydata.tcl`, `regress.tcl`, `geometry.tcl` | bases and PR flags, regression tools, drawn geometry |
| 3 | `kit.tcl`, `network.tcl` | kit reader and card patcher, network admittance |
| 4 | `deck.tcl` | cold bench decks and ngspice runs |
| 5 | `pool.tcl` | the job pool of ngspice runs and model workers |
| 6 | `compliance.tcl`, `substrate.tcl`, `ladder.tcl`, `playback.tcl`, `scaling.tcl`, `table.tcl` | the method's steps. `substrate.tcl` holds the body of the extraction worker that `bin/extract_model` runs, and `table.tcl` the table's reader, lookup, grid refinement and check |
| 7 | `write.tcl` | writers of the views, the table and the reports |
| 8 | `commands.tcl` | the user commands only |
| 9 | `flow.tcl` | the flow runner and the flows' shared prologue |

`tests/floor_check.tcl` reads every `::subrix::NAME` reference in `lib/subrix/*.tcl` and refuses one that runs up a floor, naming the file, the line and the target. It fails, too, on a reference that it cannot judge. The unit tests run it.

## 5. Inner tolerances and warm starts

The cycles and the settling stop when no parameter moves by 0.1 %, and exact synthetic data must return every parameter to 1e-6. Each inner search is set well below both and no tighter, because every candidate of every cycle pays for it. The secant stops at a relative step of 1e-9, Brent's search at 1e-9 of its bracket and the junction search when ln vds is known to 1e-9. A search a hundred times looser leaves Cscp of exact data 4e-6 off (test substrate-13.4). After a cycle that moved every parameter by less than 1 %, the Cscp search scans only the two grid cells around the last Cscp, and it goes back to the whole bracket when the window's minimum lies on its inner end (tests substrate-15.1 to 15.4). Each candidate starts from its neighbour's product and vds.

The parameters of Nx = 1 and 10 at typ of the `make models` run on a clean clone of commit f0a0225 lie within 1.0e-8 of those of the earlier, tighter settings of commit 11e9a0f, and test pool-5.9 holds them within 0.01 % of `tests/cases/method_reference/params_11e9a0f.csv`.

## 6. Known weaknesses

- The cache's digests miss a file edited together with its marker, and a file that changes between the check and the read.
- A failed pool's worker folders, which hold their logs, are removed by the next run. Copy a log away first.
- A deck's recorded ngspice time carries the load of the run that stored it, and a warm run reports it again, so the bench runs in a fresh build folder.
