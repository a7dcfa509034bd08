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

A finished run's ``result.json`` holds the deck's name, its result lines and the SHA-256 digest of both, written
before the folder is renamed into place. A result is reused only when its JSON reads, its digest matches and it
holds as many lines as the deck prints. Otherwise the folder is moved to ``build/runs/damaged/``, one line names it
and what is wrong, and the deck runs again. Results written before the digest was added have none, so they run once
more.

A failed run stops the stage with a message that names the deck and its log. A missing ``ngspice`` stops the stage
with one line naming it, and an ngspice ended by a signal is named by that signal (``killed by signal 9``).
