One run of `.ci/time`, started 2026-12-21 01:18 UTC on a clone of ba650b4, on a machine with 8 cores.

| Cores | Command | Wall time | Build and characterisation | Checks and signoff | Result |
|---|---|---|---|---|---|
| 8 | `bash .ci/run` on a clone of ba650b4 | 20 min 17 s | 1087 s | 130 s | pass |
| 2 | `taskset -c 0,1 bash .ci/run` on a clone of ba650b4 | 35 min 11 s | 1921 s | 190 s | pass |
