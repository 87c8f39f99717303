| Cores | Command | Wall time | Build and characterisation | Checks and signoff | Result |
|---|---|---|---|---|---|
| 8 | `bash .ci/run` on a clone of 3d99584 | 19 min 55 s | 787 s | 408 s | pass |
| 2 | `taskset -c 0,1 bash .ci/run` on a clone of db72ae0 | 48 min 37 s | 2400 s | 516 s | pass |
