Layout build failed without PDK_ROOT in the environment
=======================================================

A CI run from a fresh clone with a bare environment (``env -i`` with PATH and HOME only) stopped
in ``make layout``. The Makefile set PDK_ROOT for its own use but did not export it, and the
kit's magicrc reads the variable from the environment, so Magic looked for its technology file
under a kit-manager folder in the new HOME. The Makefile now exports PDK_ROOT and PDK, and the
same CI run passes.
