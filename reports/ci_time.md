One run of `.ci/time`, started 2026-12-20 21:01 UTC on a clone of b5cb42d, on a machine with 8 cores.

| Cores | Command | Wall time | Build and characterisation | Checks and signoff | Result |
|---|---|---|---|---|---|
| 8 | `bash .ci/run` on a clone of b5cb42d | 29 min 58 s | 1409 s | 389 s | pass |
| 2 | `taskset -c 0,1 bash .ci/run` on a clone of b5cb42d | 38 min 1 s | 1840 s | 441 s | pass |
