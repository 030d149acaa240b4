Mixer gain against the maximum time step at tt, schematic transistors, LO on, RF -40 dBm (make convergence). The largest step within 0.1 dB of the 0.25 ps run at codes 0 and 31 is 0.4 ps.

| code | maximum step (ps) | gain (dB) | against 0.25 ps (dB) |
|---|---|---|---|
| 0 | 0.25 | 5.567 | +0.000 |
| 0 | 0.4 | 5.532 | -0.036 |
| 0 | 0.5 | 5.457 | -0.111 |
| 0 | 1 | 5.337 | -0.230 |
| 0 | 2 | 5.325 | -0.243 |
| 31 | 0.25 | 9.502 | +0.000 |
| 31 | 0.4 | 9.444 | -0.058 |
| 31 | 0.5 | 9.414 | -0.089 |
| 31 | 1 | 9.397 | -0.105 |
| 31 | 2 | 9.404 | -0.098 |
