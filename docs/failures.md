# Design failures

Each failure met while designing sessile-driver: what failed, its cause, and the fix. Figures name the run that
showed them; all are from the schematic (no block is drawn yet).

