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

A failed run stops the stage with a message that names the deck and its log. A missing ``ngspice`` stops the stage
with one line naming it.
