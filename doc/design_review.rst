Design review findings
======================

The first table follows the findings of the design review of Subrix, numbered as there, and adds case 1 of the second review and the findings R2-1, R2-2 and R2-4 of its section Second review. The second table covers the findings of the first review of the landed tree. The third table covers the findings R3-1 to R3-4, R3-6 and R3-7 of the section Third review, and each case that the review of the tree at 932b8a2 found. The fourth table covers the findings R4-1 to R4-7 of the section Fourth review and each case of the repairs that followed the review of the tree at 850a271. Each row says what failed, how serious it was, what the project did about it and what covers it now. A part that is not built yet is covered by its row on ``signoff/pending``, given by its key. Test names refer to the cases in ``tests/``. The figures of ``make models`` come from a run on this machine with ngspice 45 at 27 °C, at the typical corner for the first two tables and at typ, bcs and wcs for the third, which wrote ``build/report/CORNER.md``. The figures of the planted faults come from ``signoff run signoff/subrix.toml`` on this machine.

.. list-table:: Findings and their cover
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - No.
     - Finding
     - Severity
     - Fix, or reason for none
     - Test, run or pending row
   * - 1
     - The CML tie at Nx = 4, 0.6 mA and 500 Ω is too fast to judge the substrate. Removing the substrate entirely moves delay and slew by less than the 2 ps floor, so the control row fails on a correct design and the delay row would pass a device with no network.
     - high
     - The design slows the stage (0.15 mA, 2 kΩ, the same 0.3 V swing), adds the project's own bound that the written device's error is at most a quarter of the control's shift, and adds stages under test if slew loses its margin. The tie is not built in this release.
     - ``unbuilt:cml_tie``
   * - 2
     - The statistical and mismatch sections of cornerHBT draw new random values at every run, so the cache, the correction cycles and the playback would compare different draws.
     - high
     - Only hbt_typ, hbt_bcs and hbt_wcs are used. The kit reader refuses any section whose text or includes, at any depth, call gauss, agauss, unif, aunif or limit.
     - kit-3.3 (hbt_typ_mismatch refused for its agauss include), kit-3.4 (hbt_typ_stat refused for its gauss include), kit-3.5 (the other mismatch sections), kit-3.6 to kit-3.9 (agauss in the section's own text, an upper-case GAUSS, a gauss two includes deep, an aunif call), kit-3.1 and kit-3.2 (hbt_typ, hbt_bcs and hbt_wcs accepted)
   * - 3
     - At 125 °C the extracted values belong to the run temperature, but a device view with tnom = 27 °C would have ngspice map them a second time.
     - high, for the temperature corners
     - The release runs at 27 °C only. ``write_device`` refuses any other temperature and any card whose tnom is not the run temperature. A written view carries no temperature guard. The back-mapping of cjcp and ps through VBIC's temperature equations, and the network diode's tnom, arrive with the temperature corners.
     - kit-8.12 (a temperature other than 27 °C is refused by ``write_device``), kit-8.15 (a tnom other than the run temperature is refused), ``unbuilt:temperature_corners`` for the 125 °C playback case
   * - 4
     - ngspice's default gmin of 1e-12 S across the network diode moves the lowest-frequency conductance at Nx = 1 by 0.55 %, past the 0.1 % table check. A one-port S-parameter deck also stops with "Only one RF Port is found".
     - medium
     - Every deck sets ``.option gmin=1e-20`` (``decks/cold_sp.sp`` and ``decks/network_sp.sp``). The network view's header tells its user to do the same, and the table check's deck puts a dummy second port on a node of its own.
     - deck-3.13 (the cold deck carries the gmin line), the table_sim row of ``signoff/subrix.toml`` over every library model, 0.1 GHz at Nx = 1 included, table-5.1 (the network of Nx = 1 within 0.1 % of its table), table-5.2 (the same run at the default gmin misses by 0.5519 % on Re(Y) at −2.5 V and 0.1 GHz), write-10.3 (the header note)
   * - 5
     - Exchanging the area and perimeter vectors only exchanges the fitted coefficients, so the held-out prediction cannot see the planted fault.
     - high
     - Fixed. ``tests/split_check.tcl`` runs the split on six rectangles whose A/P ratios all differ, with an area coefficient that follows a junction law and a constant perimeter coefficient, prints the worst relative error of the two coefficients and fails above 1e-6. The fault ``area_perimeter_swapped`` is a ``[[fault]]`` with that script as its command.
     - the area_perimeter_swapped fault in ``signoff run signoff/subrix.toml`` (2.67 on the patched copy against 3.4e-15 on the clean one), scaling-9.1, scaling-1.2 to scaling-1.4 (unequal coefficients recovered at every bias)
   * - 6
     - The playback figure was the worst over the written models. A fault that breaks every model left an empty set, so the row got no value or a default, and a clean build could never fail it.
     - high
     - The gate covers every model of the configured library, the geometries of ``[vars]`` in ``signoff/subrix.toml``. An empty library is an error in the flow's library check, in the card figure and in the playback. A library model that is not written leaves the playback figures (and card_params) unprinted, so their rows fail. A model that misses leaves the library in the same commit that adds its ``model:`` row, and ``make check`` re-measures such models in a step that gates nothing.
     - playback-5.14 (an empty library fails), the flow's check of the geometries list with commands-3.5 (an empty library in the configuration fails). The omega_as_f and pf_for_ff faults, under which both models stop at cycle 2, are now caught by values, at ctot_card 528.317 % and model_misfit 30890.4 (second table, row 8)
   * - 7
     - With the bias sign flipped, the operating point fails to converge at 2.5 V forward, so the flow crashed before it printed cold_leak, and ``signoff`` does not count a crash as a catch.
     - high
     - The bench runs ``op`` at each bias in sweep order before any S-parameter analysis and stops at the first bias over 1 nA. The flow then prints cold_leak_na, extracts nothing and exits with status 0.
     - the forward_bias fault, caught by the sign-off at cold_leak 930.656 nA, deck-5.7 (a forward collector stops the sweep), deck-5.8 to deck-5.11 (currents at, just under and just past the limit, and the larger of the collector and base currents in both orders), deck-4.15 and deck-4.18 to deck-4.22 (stopped sweeps read back at the limit), deck-5.18 (an operating point that does not converge fails)
   * - 8
     - ctot_card compared Ctot with cjcp·(Nx/4)^0.8, which holds only at 27 °C and at the typical multiplier. The kit's Ctot differs from it at −40 °C, 125 °C, bcs and wcs.
     - medium
     - The reference takes the card's cjcp at the corner's multiplier vbic_cjcp, and the row is printed at 27 °C only. The release characterises typ, bcs and wcs at 27 °C.
     - ctot_card in ``make models``, 0.0111912 % at typ, 0.0093473 % at bcs and 0.0131906 % at wcs, kit-7.3 (the element table at bcs and wcs carries the cjcp multiplier), kit-7.7 (the reference at bcs and Nx = 10 against a hand calculation, to 1e-12), kit-3.19 and kit-7.6 (a section whose multipliers all differ), ``unbuilt:temperature_corners``
   * - 9
     - Below 20 µS the 1 µS floor governs the Re(Y) bound of the playback, so a card with Rsub 30 % high or Csu 10 % low still passes.
     - medium
     - The data are the card's own, so the card_params row holds cjs, vds, zs, Rsu and Csu within 5 % of the card's values at 27 °C and Cscp within 5 % of Ctot at 0 V.
     - card_params row, 0.153842 % in ``make models`` (vds at Nx = 1), write-1.1 to write-1.8 (the card errors, just past 5 % on either side and bad input), write-2.1 to write-2.6 (the worst entry in either order)
   * - 10
     - The round-off study judged the Cscp/Cjs split by Cscp, whose true value of 0 sits on the edge of the search, so a clamped estimate always passed. ``wrdata`` also wrote only 9 significant digits by default, so the 15- and 10-digit levels were the same data.
     - medium
     - The cold deck sets ``numdgt`` to 15. The split rule of the study (Cscp within 5 % of Ctot, Rsu and Csu within 5 % of their full-precision values) arrives with the study, which is not built.
     - deck-3.13 (the first command of the deck's control block is ``set numdgt=15``), ``unbuilt:roundoff_study``
   * - 11
     - A lumped network's compliance curve also steepens near its end, close to the slope of the distributed ladder, so a slope threshold alone nearly closes the flag's window.
     - low
     - The flag runs on the raw basis B and marks a point only where the log-log slope is below −0.9 and d ln Re(Y) / d ln f is above 0.33. The card network at wcs and Nx = 10 reaches −0.949 near 20 GHz, but its rise there is 0.220 and at most 0.260 wherever it is steeper than −0.9, so the rise threshold keeps it out. The ladder is built from T sections, which follow the distributed line within 8e-4. Its shallowest slope above 3·fb is −0.955, not the −1.02 of the design, which belonged to a ladder with its series resistor first (−1.005 with these differences). The slope margin is therefore 0.055.
     - the ladder row of ``signoff/subrix.toml`` (0 at typ in the sign-off run), compliance-2.1 to compliance-2.6 (each threshold just passed and just missed), compliance-3.1 (the wcs card network steeper than −0.9 and not flagged), compliance-3.2 (no card network flagged at any geometry and bias at wcs), compliance-3.3 (the closed-form line), compliance-5.8 (a garbled ladder result fails), ladder-5.1 to ladder-5.4 (hand checks of the ladder)
   * - Second review, case 1
     - The written device kept a live Nx while its substrate values were frozen at one geometry, so an instance with another Nx would mix two geometries.
     - high, the project's rating (the review gave none)
     - Fixed. The device view fixes Nx inside, and the subcircuit is named ``npn13g2_nxN_device``. Every Nx in the card and the elements is replaced by the number. Nx stays in ``.param`` with N as its default, and any other Nx on the instance stops ngspice with an error on the guard element ``Rnx_must_be_N``.
     - kit-8.7 (the view instantiated without Nx matches the kit device), kit-8.23 (``nx=10`` on the view simulates exactly as no Nx), kit-8.9 and kit-8.24 (Nx=4, 9, 11 and values just past 1e-9 of 10 stop ngspice on the guard), the row nx_guard of ``signoff/subrix.toml`` (every written library view is run once with a wrong Nx, 0 accepted), deck-8.3 to deck-8.7, and the nx_guard_removed fault
   * - R2-1
     - Under omega_as_f and pf_for_ff every model stops at cycle 2, and under the basis fault Nx = 1 stops at cycle 1. If a stopped model stopped a parallel run, ctot_card, the least Rsux and the misfit row would never be printed, and with eight workers the least Rsux would depend on which model finished first.
     - high
     - Fixed. Each model is extracted by a worker of its own from the job list, and a model that stops is a result with its status, cycle and value. Only a worker that crashes or leaves no valid result, or an ngspice run that fails, stops the run, and the message names the model. Every model returns before anything is printed, and the lines and figures follow the order of the geometries.
     - pool-2.1 (a stopping model is a result), pool-2.2 to pool-2.7 (crashed, killed and garbled workers and a failed ngspice run stop the pool and name the model), pool-3.1 and pool-3.2 (figures of stopped models by value, in both orders, after the model lines), pool-4.1 (a crashed worker leaves nothing of the run), pool-5.2 and pool-5.4 (parallel against ``set_var jobs 1`` to the last digit, and the order of the lines), and the basis, omega_as_f and pf_for_ff faults, each caught by a value in ``signoff run signoff/subrix.toml``
   * - R2-2
     - With the TRANS outline, A = 16.20 + 9.82·Nx µm² and P = 16.72 + 3.70·Nx µm. Fitted to the card's 4.56 fF·(Nx/4)^0.8, cjs_p is −0.058 fF/µm at 0 V and negative at every bias, so a junction law on it would stop the step before scale_heldout is printed.
     - high
     - Fixed. ``char_scaling`` prints ``heldout_ratio`` before it forms any law, and fits a junction law to a coefficient only where it is positive at every fitted bias. Otherwise the report says "negative at every bias, no law" or names the biases. The condition number of the kit's [A P] is 20.67, and the 1e8 limit is tested on matrices built with known singular values.
     - the scale_heldout row of ``signoff/subrix.toml`` at typ, bcs and wcs, scaling-8.1 (the figure comes before the law line), scaling-8.2 (the figure against a hand calculation, 0.735357 on the card's law), scaling-8.4 (cjs_p negative at every bias, no law), scaling-6.2 to scaling-6.4, scaling-3.4 and scaling-3.5 (condition numbers 100000003 and 99999997), scaling-3.8 (the drawn matrix by hand), geometry-1.1 (the formulas against the PCell drawn by KLayout)
   * - R2-4
     - From a warm cache every deck is a hit, so the ngspice time of a model is 0 and the Tcl/ngspice ratio is undefined.
     - medium
     - Fixed. ``make bench`` runs in the fresh build folder ``build/bench``, and every cache entry records the wall time of its ngspice run in ``run_time_ns``, which its digests cover. A cache entry without it, or with a garbled one, is refused.
     - ``make bench`` (user guide, section 2, "The run-time bench"), pool-7.1 to pool-7.7 (run times written, read back, missing and garbled), pool-5.6 and pool-5.7 (a fresh run simulates every deck it uses, and a warm run reads back the times that the fresh run recorded)

.. list-table:: Findings of the first review of the landed tree and their cover
   :header-rows: 1
   :widths: 6 34 32 28

   * - No.
     - Finding
     - Fix
     - Test, run or pending row
   * - 1
     - A run with other geometries left the views of the earlier run in the corner's folder beside a ``params.csv`` that listed only the new ones.
     - ``write_device`` removes every view of the device that the run did not write, in the corner's folder and in the left-out folder, prints each path, and removes an old ``params.csv`` when no library model is written.
     - commands-7.7 (planted nx1, nx2 and nx4 views are removed and printed, other files stay), write-7.1 to write-7.5
   * - 2
     - A cached result file cut by three bytes was read without a word.
     - The completion marker lists the SHA-256 of every file of a cache folder, and every cache hit is checked against it. A mismatch names the folder and tells you to remove it.
     - pool-6.1 to pool-6.11 (the three-byte cut, a changed byte, a stray file, a missing file, a garbled marker, a marker without digests, odd names, a missing ``sha256sum``)
   * - 3
     - Cycles that reached their last allowed cycle without meeting the stop rule were reported as ok, with nothing in the flow's output or the report.
     - The flow prints how the cycles and the settling of each model ended, such as ``cycles exhausted at 6, last change 2.8 % (Csu)``, and the report's cycle log carries the same line.
     - substrate-9.1 (two allowed cycles on synthetic data end exhausted), substrate-9.2, substrate-9.3, substrate-9.5, commands-7.8, commands-7.9, write-6.2
   * - 4
     - ``define_bench`` took an ``-fstop`` below ``-fstart`` and ``-ppd 0``, ``set_var`` took 85 °C, a broken last line of a flow was found after the whole extraction, and errors named internal procedures.
     - ``define_bench`` checks the sweep, ``set_var`` takes 27 °C only, ``bin/subrix`` checks the whole flow before it runs any of it, and every error names the command called and, in a flow, the file and line.
     - commands-1.30 to commands-1.36, commands-8.1, commands-8.2, flow-1.1 to flow-1.9
   * - 5
     - Four mutants survived the tests (the ``continue`` of ``check_log``, an index in ``check_signs``, the field range of ``accuracy_rows`` and ``set target {}`` in ``settle``).
     - Each has a test that fails under the mutant, checked on a copy with the mutant applied.
     - deck-6.1, kit-5.15, commands-4.5, substrate-9.4
   * - 6
     - A leftover ``ydata.tcl.orig`` was committed, and the README did not say that a deck loads the kit's cornerHBT section before a written view.
     - The file is gone, ``.gitignore`` hides ``*.orig`` and ``*.rej``, and the README shows the ``.lib`` line.
     - repository-1.1, repository-1.2, repository-2.1, kit-8.30 (a deck without the section stops on ``vbic_cje``)
   * - 7
     - The specification's limits now stand in a locked file.
     - ``signoff/subrix.limits.toml`` is the copy of the lock, and ``signoff/subrix.toml`` includes it and keeps only the project's rows.
     - ``signoff lock``, the lock check of ``signoff run``, commands-3.11 (the flow still reads the geometries of ``[vars]``)
   * - 8
     - The omega_as_f and pf_for_ff faults were caught only because a figure was missing.
     - omega_as_f names the ctot_card row. The new row model_misfit reads the full model's misfit of the last simulated set of each library model and names pf_for_ff.
     - ``signoff run signoff/subrix.toml``: ctot_card 528.317 % under omega_as_f, model_misfit 30890.4 under pf_for_ff, 0.000318508 clean. substrate-9.6 checks the figure against a hand calculation

.. list-table:: Findings of the third review and their cover
   :header-rows: 1
   :widths: 10 32 30 28

   * - No. or case
     - Finding
     - Fix
     - Test, run or pending row
   * - R3-1, shared build folder
     - With the corners bcs and wcs included, ``signoff`` ran the three corners' flows side by side in one build folder, and the compliance bench failed at all three with "ngspice left no exit status". Two flows started on one build folder within 1.5 s of each other failed on a missing ``run_time_ns`` or on another run's progress line.
     - Every run folder, job list and model worker folder is private to its process (``build/run/KEY.PID.N``). A finished run enters the cache by one rename, and the second publisher checks the entry and drops its copy. At its first run a flow removes the run folders of processes that no longer run.
     - pool-10.1 (two processes render one deck at once, both give the same entry, the cache holds one entry with its own files only), pool-10.5 (only names of ended processes are removed), pool-2.13 (a clean pool removes its worker folders). ``signoff run`` on a copy with ``signoff/subrix.corners.toml`` included gave ``ladder_misflagged = 0`` at typ and at wcs, with the three corners side by side. bcs stopped on the singular-matrix warning of R3-2 at that time. With R3-3 answered, all three corners pass. Two ``bin/subrix flows/extract.tcl`` runs started 1 s apart on one fresh build folder both exited 0 with the same figures.
   * - R3-2
     - At hbt_bcs, Nx = 1 and Vsc = −2.5 V, the operating point's dynamic gmin stepping warns "singular matrix" at the internal base node, and the log check stopped the run.
     - See R3-3.
     - ``signoff run signoff/subrix.toml`` with the corners included, in the ``.ci/run`` of a clean clone of 0648ead: every row passed at bcs (cold_leak 6.96179e-05 nA, ctot_card 0.0093473 %, card_params 0.0354035 %, playback_im 0.00269861, playback_re 0.00358389). deck-6.3 (the bcs log of record is accepted)
   * - R3-3
     - The shunt ``.option rshunt=1e18`` removed the warning at 27 °C but moved it to seven geometry and corner pairs at 125 °C and made a homotopy at wcs, 100 °C and Nx = 1 fail. A 1e-18 S shunt is below what the matrix resolves.
     - No shunt and no other option that changes the circuit. ``scan_log`` accepts a singular-matrix warning only inside a dynamic gmin stepping block that ngspice reports completed, with no other warning or error in it, and the operating point is judged by its result as every run is.
     - deck-6.3 to deck-6.7 on logs of the project's own ngspice runs (a completed block passes, a failed block, a warning between blocks, a second warning and a further gmin increment are refused), deck-6.8 to deck-6.11 (an error in a block, unended, unopened and nested blocks, a block line after unflushed stdout, a missing log), deck-6.12 (the generator gives the logs again), deck-6.13 (the sweep of Nx = 1 to 10 at typ, bcs and wcs and −40, 27 and 125 °C accepts 88 runs and refuses hbt_bcs at 125 °C, Nx = 6 and 7, for a warning between blocks, which stands on ``unbuilt:temperature_corners``)
   * - R3-4
     - Tcl's ``file rename`` moves a folder into an existing entry as ``KEY/KEY.PID.N`` instead of failing, so the second publisher never saw the entry.
     - ``store_run`` publishes with ``mv -T``, which fails with "Directory not empty". It then checks the entry and drops its own copy, or fails when the entry does not check.
     - pool-10.1 and pool-10.2 (the entry holds only its result files), pool-10.3 (a damaged entry fails and names both folders), pool-10.4 (a failed rename keeps the run folder unsealed)
   * - R3-6
     - The plan's budget counted five faults and the first landing's Tcl rate, at which a round-off study inside the extraction bench, run again by each fault at three corners, would pass the 60-minute CI.
     - The round-off study will be a bench of its own, so the extraction faults do not run it again. It is not built yet. The budget now holds the figures of 932b8a2 and counts seven faults at three corners.
     - ``.ci/run`` on clean clones of 0648ead with an empty HOME, five faults at three corners: 2 min 22 s on this machine's 8 cores, and 2 min 38 s held to 2 cores with ``taskset -c 0,1``, against the budget of 20 min on 2 cores. ``unbuilt:roundoff_study``
   * - R3-7
     - A configuration that includes the lock folder beside the project, rather than the project's own copy, stops ``signoff validate`` in a checkout without that folder, as CI is.
     - ``signoff/subrix.toml`` includes the project's copies ``signoff/subrix.limits.toml`` and ``signoff/subrix.corners.toml`` by their project paths.
     - ``signoff lock`` (LOCK PASS with both copies), ``.ci/run`` on a clean clone
   * - Leading zeros
     - ``define_device`` with Nx ``010`` read octal 8 while ngspice simulated Nx = 10, and wrote a view of mixed geometries. ``"1 01"`` passed the repeat check, ``set_var jobs 010`` ran 8 jobs and ``-ppd 020`` became 16.
     - One reader, ``decimal``, reads every integer and real of the commands, the flows and the make variables. A leading zero, a hexadecimal, binary or octal form and a value past the largest integer are refused with the command, the option and the value. The repeat check runs on the values read.
     - commands-13.1 to commands-13.16, commands-13.18 (``flows/bench.tcl`` refuses 010 from its arguments). ``make bench BENCH_NX="010"`` stops with "define_device npn13g2: -geometry Nx '010' is not a decimal integer".
   * - Numbers xargs refuses
     - ``set_var jobs 0x4`` was taken, and ``xargs`` refused it with a message that blamed ngspice, after the views were rewritten.
     - ``set_var`` reads jobs through the same reader, and ``run_batch``, ``run_job_list`` and ``worker_share`` read their counts through it too.
     - commands-13.10, commands-13.11, commands-13.17 (every flow refuses a garbled ``SUBRIX_JOBS`` first), pool-1.7. ``make models JOBS=0x4`` stops at the flow's first command.
   * - A user's file deleted
     - A hand-written ``npn13g2_nx4_device.sp`` in the models folder was deleted as a stale view.
     - ``write_device`` checks every file under a view's name before it writes anything. Only a file whose first line says that Subrix wrote it as that view is replaced or removed, and any other stops the run with the file's name.
     - commands-14.1 to commands-14.3, write-7.6 to write-7.14 (the file is kept byte for byte, a Subrix view of an earlier version is still removed). ``bin/subrix flows/extract.tcl`` with a hand-written ``npn13g2_nx4_device.sp`` stopped in ``write_device``, kept the file and left ``params.csv`` unchanged.
   * - Orphans
     - ``kill -9`` of ``bin/subrix`` left ``xargs``, the model workers and their ngspice runs running.
     - ``bin/subrix`` names itself in ``SUBRIX_OWNER`` by PID and start time. Every job line tests that the owner still runs and exits with status 255 otherwise, which stops ``xargs``. The runs that are going end with their own deck.
     - pool-10.6 to pool-10.8, pool-10.9 (a killed run leaves no entry, and the next run simulates again and removes the killed run's folders), pool-10.10 (after SIGKILL of ``bin/subrix`` no new run starts and no process of the run remains after the longest deck). A ``bin/subrix flows/extract.tcl`` killed with SIGKILL during its extraction had 6 processes of its run before and none 3 s after.
   * - Out-of-band compliance
     - ``check_compliance`` on a bench to 1e13 Hz ran and reported 1558 misflagged points, while the flag's thresholds were chosen on 0.1 GHz to 100 GHz.
     - ``check_compliance`` refuses such a bench before any run and names the band. ``flag`` refuses a curve outside the band as not judged, so the report says why.
     - commands-11.3, compliance-7.1 to compliance-7.8. The 1558 points were not measured again here.
   * - Surviving mutants
     - Three mutants of the mutation run survived: ``lindex $texts 0`` to 1 in the kit reader, ``< 1`` to ``<= 1`` in the CLK_TCK check, and ``>`` to ``>=`` in the compliance curve check.
     - A test for each, shown to fail under its mutant on a copy.
     - kit-4.22, pool-7.14, compliance-5.9 and compliance-5.10
   * - README
     - The README did not give the view's ports, the sign of Vsc, what the listed misses and pending rows mean for a release, or how to cap the processes of a run.
     - The README gives the ports in a table, the sign of Vsc, the meaning of the ``FAILED`` lines and of the pending rows, and ``set_var jobs`` with the ``JOBS`` make variable.
     - README, sections "Commands", "Unit tests, misses and releases" and "Using a device view"

.. list-table:: Findings of the fourth review and their cover
   :header-rows: 1
   :widths: 10 32 30 28

   * - No. or case
     - Finding
     - Fix
     - Test, run or pending row
   * - R4-1
     - ``define_device npn13g2l -subckt npn13G2l`` ran the sign-off cell, which wraps npn13G2, for the kit's data. Ctot at Nx = 4 was 4.55991 fF for npn13G2l and npn13G2v alike, against cards of 8.36 fF and 7.6 fF.
     - The cold bench places the declared subcircuit. The sign-off cell is used only for the subcircuit that it wraps, which ``wrapped_subckt`` reads from the cell netlist and the files that it includes. ``define_device`` refuses a subcircuit that the kit lacks and one without four ports.
     - commands-16.1 (the deck of npn13G2l places ``npn13G2l Nx=4`` and includes no cell), commands-16.2 (one placed subcircuit, an include as signoff writes it, a loop and a missing file), commands-16.3 (npn13G2l at Nx = 4 gives Ctot 8.35825 fF against the hand calculation 8.36 fF, 0.021 %), commands-1.16, commands-1.38
   * - R4-2
     - With the split inside the extraction flow, each planted fault of the extraction printed its catching value and then ``char_scaling`` stopped the flow with status 1, so ``signoff`` would have lost four catches.
     - A split that cannot run says why, keeps the reason for its report and prints no ``heldout_ratio``. The flow goes on and exits with status 0. The bench ``scale`` is gone, and scale_heldout reads ``extract.heldout_ratio``.
     - scaling-7.1, scaling-7.2, scaling-7.11, scaling-7.14, scaling-8.8. ``signoff run`` in ``.ci/run`` on a clean clone of ac660c9 caught every fault of the extraction by value at typ, bcs and wcs (forward_bias 930.656, 937.066 and 924.247 nA, basis_y11_plus_y12 −1659.38 to −1510.37 Ω, omega_as_f 528.317 %, pf_for_ff 27181 to 30890.4, nx_guard_removed 10 at each corner). Under each fault that stops the models the flow printed "heldout_ratio has no value" with the reason, every other figure, and exited with status 0.
   * - R4-3
     - With Nx = 3 out of the configured library, the merged flow stopped on "Nx 3 of npn13g2 was not characterised" and every extraction row lost its value.
     - ``char_substrate -also`` extracts the geometries of the kit's range outside the library, and ``flows/extract.tcl`` gives it Nx = 1 to 10. Their views go to the left-out folder, and the library's rows judge only library models.
     - commands-17.1 to commands-17.3: ``flows/extract.tcl`` with ``geometries = "1 2 4 5 6 7 8 9 10"`` prints each figure once with heldout_ratio 0.738367, writes nine library views and puts Nx = 3 in the left-out folder
   * - R4-4
     - A view of npn13G2l written at Nx = 4 kept ``le`` free, and at le = 1 µm gave Im(y11)/ω 16.587 fF against the kit's 13.279 fF. A typ view under hbt_bcs ran and gave Re(Y) +24.4 % against the kit at bcs.
     - ``define_device`` takes each subcircuit's range from its card's "Valid numbers" line. A view fixes Nx, le and El and guards each, and its guard ``corner_must_be_CORNER`` holds every corner multiplier that the card reads at its corner's value.
     - kit-10.1 to kit-10.10 (ranges and their refusals), kit-11.1 to kit-11.10 (guard lines and refusals), kit-12.1 to kit-12.8 (ngspice stops le = 1 µm, El = 1, a typ view under hbt_bcs and a bcs view under hbt_typ, and runs each view at its own corner), commands-1.13 and commands-1.37 (Nx = 5 refused for npn13G2l and npn13G2v, Nx = 11 for npn13G2, Nx = 4 and 10 taken)
   * - R4-5
     - The README said that ``signoff`` runs the three corners' flows with ``nproc`` each, while ``signoff`` sets ``OMP_NUM_THREADS=1`` and ``nproc`` then gives 1.
     - The README says that each flow under ``signoff`` has a cap of 1, gives the worker share of a flow and counts the processes of ``make models``.
     - README, section "Commands". ``make models`` on a clean clone of 0b90a87 peaked at 36 processes below make, 6 of them ngspice, against 37 counted.
   * - R4-6
     - The job pool called the command layer for the number reader, the model name, the progress printer and the worker's body, and the deck and pool files called each other, so no file could be loaded or tested without the command set.
     - low
     - Fixed. ``text.tcl`` holds the decimal reader, the text files, the quoting of names, the ``subrix:`` printer, the model names and the build folder. The deck owns the run time of a run folder, and ``substrate.tcl`` holds the extraction worker's body, its job and its result check, which the pool runs through command prefixes that it is given. ``commands.tcl`` keeps the user commands, and the flows share one prologue in ``flow.tcl``.
     - floor-1.1 (the tree passes), floor-2.1 to floor-2.12 (a planted call up a floor, across a floor in the wrong order and by variable refused, calls down and in order taken), floor-3.1 (a name in a comment not counted), floor-4.1 to floor-4.8 (a file missing from the table, an unknown or substituted target, a row whose file is not written yet), floor-5.1 to floor-5.7 (a missing, empty or wrong folder), ``make models`` on a clean clone of the change giving views and ``params.csv`` byte-identical to those of 3b6b768 at typ, bcs and wcs
   * - R4-7
     - ``make results`` could read reports that an old build folder kept, which carried no commit, and print them under the current commit. A run made before its code was committed named a dirty tree only where a tracked file differed.
     - medium
     - Fixed. Each report names the command and commit of its run in its Run table and lists the figures that the run printed. ``source_commit`` counts an untracked file that git does not ignore as a change. ``bin/results`` reads each configured corner's two reports and refuses a dirty or unknown tree, mixed commits, a missing corner, a missing section and a row that does not parse. The page is made on a clean checkout and committed after the code.
     - results-4.1 to results-4.3 (dirty, undecided and unknown trees), results-4.4 and results-4.5 (mixed commits), results-4.6 and results-4.7 (a missing corner), results-3.1 to results-3.5 (hash lengths just inside and just past), results-1.1 to results-1.4 (the page checked by hand, each corner's figures in its own column), commands-12.8 (clean, changed, untracked and unknown checkouts)
   * - A missed model written
     - A flow from 1 MHz wrote ``npn13g2_nx1_device.sp`` into the library folder with card_param_err_pct 57.87 and playback_re_ratio 1.545, and exited 0.
     - ``write_device`` plays every view back in the work folder, moves a library view that misses its card check or playback to the left-out folder and leaves it out of ``params.csv``. The flow prints one line for each such model with each missed figure and its ratio, before the playback figures, which still cover it.
     - commands-15.1 to commands-15.3 (each bound just past and just inside, both parts in both orders, a missing or garbled input), commands-17.4 (Csu planted 30 % low: card_params 30 %, ratio 6, playback 3.229 and 5.567, the view in the left-out folder and the library folder empty)
   * - The band from 1 MHz
     - The settling stage at Nx = 1 stopped unsettled 58 % off the card from 1 MHz.
     - Re(Y) of a cold run scatters by up to 1e-17 S between trial cards, which the Jacobian step of 1e-4 takes for slope below about 3 MHz. A step of 1e-2 cured it at typ, but one of its trial cards at bcs and Nx = 1 failed ngspice's dynamic gmin stepping from 0.1 GHz, so the step stays. ``define_bench`` refuses a start below 10 MHz, from which every geometry reached the card at typ, bcs and wcs, while Nx = 1 at wcs stopped on a trial card's operating point from 2.5 and 5 MHz.
     - commands-1.40 (one grid step below 10 MHz refused, 10 MHz taken), commands-17.5 (Nx = 1 from 10 MHz reaches the card), commands-17.6 (the flow from 1 MHz stops at ``define_bench`` before any run), substrate-16.1 to substrate-16.6 (settling through a planted scatter at both steps), the band runs in the user guide, section 4, "The settling stage"
   * - Surviving mutants
     - Deleting the refusal of leak rows with different limits in ``read_cold``, or ``set targets {}`` in ``write_device``, left every test passing.
     - A test for each, shown to fail under its mutant on a copy.
     - deck-4.24 (107 of 108 under the mutant, the one failure deck-4.24), commands-14.4 (under the mutant it gives ``can't read "targets"``)
   * - Sparse sweep
     - ``-ppd 1`` ended with "no lumped branch of 6 points", no figure and status 0.
     - ``define_bench`` refuses a sweep with fewer than 6 fitted points a bias.
     - commands-1.32, commands-1.39 (5 fitted points refused, 6 taken)
   * - Corner lists and logs
     - ``CORNERS=`` and ``CORNERS=" "`` printed only a usage line, ``CORNERS="typ typ"`` ran typ twice into one log, and an unwritable build folder gave raw errors and then an earlier run's log.
     - ``bin/corners`` names ``CORNERS`` when the list is empty, refuses a repeated corner and an unwritable log folder before any flow starts, removes old logs first and fails a flow that leaves none.
     - flow-2.8 to flow-2.14
   * - Set-up
     - With ``tclsh`` missing and the install failing, set-up said that Tcl was present. An empty ``PDK_ROOT`` passed set-up and failed in the flow. ``make models`` needed KLayout, which only a test uses.
     - Set-up and ``.ci/run`` check again after each install and stop with a line that names what is missing. Set-up refuses an empty ``PDK_ROOT`` and no longer needs KLayout, which the unit tests need.
     - flow-4.1 to flow-4.5, flow-5.1 and flow-5.2, all with stub commands on a scratch PATH. Without KLayout, seven cases of geometry.test fail and none is skipped.
   * - The prompt
     - An unclosed brace at the end of the prompt's input was dropped without a word.
     - ``bin/subrix`` names the first line of the unfinished command and exits with status 1.
     - flow-3.1, flow-3.2
   * - The race test
     - pool-10.1 needed its two processes to overlap within about 0.5 s.
     - A stand-in simulator makes each run wait for a gate file that the second run opens, so the overlap holds on a slow machine.
     - pool-10.1
   * - Documents
     - The documents let the network view and table pass for the device's basis B, and said a view refused other temperatures and its own mismatch section.
     - The documents now say what holds.
     - README, user guide sections 3 and 6
