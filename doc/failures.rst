Design failures
===============

Each note gives what failed, its cause and its fix. Figures name the run that
gave them and come from the schematic unless a note says otherwise.
