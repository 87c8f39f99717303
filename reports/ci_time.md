One run of `.ci/time`, started 2026-12-21 14:03 UTC on a clone of 4f072c1, on a machine with 8 cores.

| Cores | Command | Wall time | Build and characterisation | Checks and signoff | Result |
|---|---|---|---|---|---|
| 8 | `bash .ci/run` on a clone of 4f072c1 | 15 min 10 s | 767 s | 143 s | pass |
| 2 | `taskset -c 0,1 bash .ci/run` on a clone of 4f072c1 | 27 min 56 s | 1449 s | 227 s | pass |
