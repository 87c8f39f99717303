One run of `.ci/time`, started 2026-12-21 12:36 UTC on a clone of fcf3c28, on a machine with 8 cores.

| Cores | Command | Wall time | Build and characterisation | Checks and signoff | Result |
|---|---|---|---|---|---|
| 8 | `bash .ci/run` on a clone of fcf3c28 | 16 min 15 s | 870 s | 105 s | pass |
| 2 | `taskset -c 0,1 bash .ci/run` on a clone of fcf3c28 | 24 min 0 s | 1285 s | 155 s | pass |
