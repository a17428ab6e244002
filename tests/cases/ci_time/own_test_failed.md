# CI time

| wall (min) | CPU, user + system (min) | cores | exit status | result | failed |
|---|---|---|---|---|---|
| 33.2 | 61.9 | 2 | 1 | 699 passed, 1 failed | readme.ci_time |
