| Cores | Command | Wall time | Result |
|---|---|---|---|
| 8 | `bash .ci/run` on a clone of 489933c | 14 min 3 s | pass |
| 2 | `taskset -c 0,1 bash .ci/run` on a clone of 489933c | 20 min 4 s | pass |
