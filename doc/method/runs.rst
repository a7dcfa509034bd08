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

A failed run stops the stage with a message that names the deck and its log. A missing ``ngspice`` stops the stage
with one line naming it, and an ngspice ended by a signal is named by that signal (``killed by signal 9``).
