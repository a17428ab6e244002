# CI time

Written by `flow/ci_time.sh 2`: `.ci/run` on a fresh clone of commit
cd08b97, `../shared` beside it, an empty `HOME`, pinned to 2 cores
(`taskset`), under GNU time. Machine: 8 cores, AMD EPYC;
nothing else heavy running.

| wall (min) | CPU, user + system (min) | cores | exit status | result | failed |
|---|---|---|---|---|---|
| 33.8 | 63.1 | 2 | 2 | 772 passed, 1 failed | readme.ci_time  |
