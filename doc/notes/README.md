# Design notes

Each note records a design failure as it was met, with its cause and fix. Its figures come from the schematic, from the bench that the note names, run at the time in the session that met the failure; those runs' outputs were not committed, and a note names its run only where that run is still on record. The figures of the design as it stands are in the README's results table and in the design review, each with the run that made it.
