# Electron-level charge hidden by the default charge tolerance

The first pixel benches gave a 1000 e- transfer anywhere from 370 to 500 uV per electron on
the sense node, and the 100 e- and 1000 e- reads were in a ratio of 8 to 15 depending on the
step size. ngspice's default charge tolerance is 1e-14 C, about 60,000 electrons, so the
integration error on a 3.3 V transfer-gate edge was far larger than the signal.

Fix: every bench runs with method=gear, reltol=1e-4, abstol=1e-12, chgtol=1e-18 (six
electrons) and vntol=1e-6, set once in signoff/column.toml. The 100/1000 e- ratio on the
sense node then came to 10.0 and stopped moving with the step size.
