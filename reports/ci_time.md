| Cores | Command | Wall time | Build and characterisation | Checks and signoff | Result |
|---|---|---|---|---|---|
| 8 | `bash .ci/run` on a clone of c248971 | 29 min 41 s | 1344 s | 437 s | pass |
| 2 | `taskset -c 0,1 bash .ci/run` on a clone of c248971 | 51 min 4 s | 2662 s | 402 s | pass |
