# CI time

| wall (min) | CPU, user + system (min) | cores | exit status | result | failed |
|---|---|---|---|---|---|
| 33.2 | 61.9 | 2 | 1 | 698 passed, 2 failed | block.drc readme.ci_time |
