Design failures
===============

Each note gives what failed, its cause and its fix. Figures name the run that
gave them and come from the schematic unless a note says otherwise.

Differential DC current over mismatch
-------------------------------------

In the ``make test`` run of 2026-12-22, row dm_dc (bench dm_error, 30 fixed-seed
samples at tt, schematic) gave a mean
of -2.30 uA and a sigma of 4.47 uA, so |mean| + 3 sigma is 15.7 uA against the
project's 10 uA. The samples range from -10.8 uA to +7.3 uA, and the
transconductance stays between 0.990 mS and 1.001 mS.

Cause. Each of the same 30 samples was split into its parts by one operating-point
run, outside CI, of a scratch copy of the schematic with 0 V sense sources in each
branch. The largest part is the current difference of the two input branches
(0.82 uA sigma on 100 uA), which the mirrors multiply by 4.75 into 3.9 uA at the
output. The split tails and the pair's threshold mismatch share it about equally.
The PMOS copy ratios add 2.25 uA, the PMOS output ratios 1.56 uA, the NMOS ratios
1.06 uA and the injection devices 0.34 uA. Even with a zero mean the row would
miss on spread alone.

Fix. None yet, so the row is listed in signoff/pending. The input stage and the
copy devices must be cured first, since a larger area in the mirrors alone can't
bring 3 sigma under 10 uA. The port table tells the user that the load must
conduct DC, or that the system nulls this current through an input offset.
