| Cores | Command | Wall time | Build and characterisation | Checks and signoff | Result |
|---|---|---|---|---|---|
| 8 | `bash .ci/run` on a clone of 0a1b2c3 | 20 min 5 s | 790 s | 410 s | pass |
| 2 | `taskset -c 0,1 bash .ci/run` on a clone of 0a1b2c3 | 48 min 40 s | 2400 s | 520 s | pass |
