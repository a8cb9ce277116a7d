Input comparator offset over many seeds
=======================================

This report was written by ``auctile.montecarlo`` from the run of 2026-12-22 at revision 823e6d2, made by ``signoff sim signoff/ramp_adc.toml offset --corner CORNER --at vdd=1.62 --at temp=TEMP --samples 500 -j 4 --out build/mc/CORNER, the commands of make mc with -j 4``. Each sample is one run of the offset bench at 1.62 V with the kit's mismatch, its own seed, and the three input levels stepped inside the run.

The figures of the run are listed in the following table, in mV. The limit of each row is 10 mV on the mean's magnitude plus three sigma.

======== ====== ======= ====== ====== =========== ====== ======
Corner   Level  Samples Mean   Sigma  Mean+3sigma Least  Most
======== ====== ======= ====== ====== =========== ====== ======
tt       low    500     0.70   1.28   4.53        -3.09  4.70
tt       mid    500     0.72   1.28   4.57        -3.32  4.61
tt       high   500     0.72   1.29   4.58        -3.10  4.62
ss_hot   low    500     -0.19  1.28   4.03        -4.18  3.59
ss_hot   mid    500     -0.17  1.28   4.00        -4.18  3.80
ss_hot   high   500     -0.17  1.28   4.02        -4.13  3.78
ff_cold  low    500     1.27   1.37   5.37        -3.00  5.54
ff_cold  mid    500     1.28   1.37   5.38        -3.00  5.77
ff_cold  high   500     1.22   1.37   5.34        -2.99  5.85
======== ====== ======= ====== ====== =========== ====== ======
