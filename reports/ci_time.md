One run of `.ci/time`, started 2026-12-21 06:48 UTC on a clone of c26b3d2, on a machine with 8 cores.

| Cores | Command | Wall time | Build and characterisation | Checks and signoff | Result |
|---|---|---|---|---|---|
| 8 | `bash .ci/run` on a clone of c26b3d2 | 20 min 56 s | 1138 s | 118 s | pass |
| 2 | `taskset -c 0,1 bash .ci/run` on a clone of c26b3d2 | 42 min 42 s | 2344 s | 218 s | pass |
