One run of `.ci/time`, started 2026-12-20 16:46 UTC on a clone of f48b970, on a machine with 8 cores.

| Cores | Command | Wall time | Build and characterisation | Checks and signoff | Result |
|---|---|---|---|---|---|
| 8 | `bash .ci/run` on a clone of f48b970 | 14 min 4 s | 558 s | 286 s | pass |
| 2 | `taskset -c 0,1 bash .ci/run` on a clone of f48b970 | 31 min 8 s | 1545 s | 323 s | pass |
