Runs
====

A result folder under ``build/runs/`` is named by a hash of the deck, its ``.spiceinit``, every included file and the
version line of ``ngspice -v`` (``ngspice-45 : Circuit level simulation program`` here). After an ngspice update every
deck runs again instead of reusing results of the older simulator (finding R26). Decks include a macro's netlist by its copy in ``build/kit/macros/``, one per macro name, so that requests that share
a macro share its runs.

Each run writes into a folder of its own (``HASH.SUFFIX.running``), locked while the run is live, and renames it to
the hash folder only after a clean finish. When two processes run one deck at once, the later one keeps the first
result and removes its own folder. A folder left by a killed or failed run is removed by the next run of that deck,
and a locked one is never touched.

A finished run's ``result.json`` holds the deck's name, its run key (the folder's hash), its result lines and the
SHA-256 digest of all three, written before the folder is renamed into place. A result is reused only when its JSON
reads, its digest matches, its key is the folder's name, its deck name is the deck being run and it holds as many
lines as the deck prints. A damaged result, or one that belongs to another deck, is moved to
``build/runs/damaged/``, one line names the folder and what is wrong (for another deck's result, both decks and
both keys), and the deck runs again. Results written before the key was added have none, so they run once more.

Every ngspice and sta process is started with ``PR_SET_PDEATHSIG`` set to SIGKILL before it executes, so the kernel
kills it when the afmatch thread that started and waits for it ends, even when afmatch itself is killed with
SIGKILL. Its run folder then loses its lock, and the next run of that deck removes it and runs the deck again.

Before a command moves a library or runs a deck, it checks the machine: the build folders and ``reports/`` must
take a file, ``ngspice -v`` (and ``sta -version`` where the command times a path) must run, the kit Liberty of every
cell must read at every corner of the request, and one small deck per flavour and corner (``decks/kit_check.sp``,
NAND2xp5 with both inputs high and both low, at the corner's own voltage) must load the device models and switch
both outputs to within 10% of their rails. The check deck is kept like any run, so it runs again only when a kit
file, the OSDI model or ngspice changes. A fault found there is the first and only line, and nothing has moved.

An interrupt (Ctrl-C, or SIGINT to the afmatch process alone) kills the live ngspice runs, and the command ends
with one line and exit status 130. Finished runs stay in ``build/runs``, and a rerun resumes from them.

A failed run stops the stage with a message that names the deck and its log. A missing ``ngspice`` stops the stage
with one line naming it, and an ngspice ended by a signal is named by that signal (``killed by signal 9``).

Results
-------

The main job, ``afmatch liberty requests/ci.toml``, was timed from an empty build on two cores, twice with the
whole-macro pin-load decks (a clone of d7dac3a) and twice with the segment decks (the same tree with the change of
issue 40), on 2026-12-22 with no other ngspice run on the machine. Each ran as ``taskset -c 0,1 python3 -m afmatch liberty
requests/ci.toml`` under ``/usr/bin/time``, with ``tests/cases/review/timed`` first on ``PATH`` so that every ngspice
run wrote its CPU seconds to its run folder. ``python3 tests/cases/review/run_split.py build/runs`` summed them by
stage. CPU seconds count afmatch, ngspice and OpenSTA.

.. list-table::
   :header-rows: 1

   * - figure
     - whole-macro pin-load decks, two runs
     - segment pin-load decks, two runs
   * - wall time
     - 177 s, 182 s
     - 161 s, 135 s
   * - CPU seconds
     - 316.7, 325.1
     - 282.2, 237.4
   * - ngspice, kit-cell grids (36 runs)
     - 131.8, 145.0
     - 162.5, 135.3
   * - ngspice, pin-load check (12 runs)
     - 97.0, 89.1
     - 19.9, 18.7
   * - ngspice, macro segments and whole runs (18 runs)
     - 40.2, 45.8
     - 51.1, 40.9
   * - ngspice, macro path checks (3 runs)
     - 20.7, 18.4
     - 18.4, 17.8
   * - ngspice, shipped-table path checks (4 runs)
     - 12.6, 11.3
     - 14.0, 10.9
   * - ngspice, the rest (35 runs: ``req_in`` slews, kit-cell pin capacitance, machine check)
     - 5.3, 6.0
     - 6.0, 5.0

The same 36 kit-cell decks took 131.8 to 162.5 CPU-s across the four runs, so the machine's speed moved by up to a
fifth between runs. The pin-load check fell to about a fifth of its whole-macro time. Earlier, a fresh clone of
b864b3f took 185 s and 302 CPU-s on the same command.

CI's wall time, with the MIS sweep, the late and early views, the VDD fit, the sigma study and the SRBDHF benchmark,
is given in the results table of ``README.md``. Before the run key, the machine check and the request limits, it was
1,977 s at 3ae7550.
