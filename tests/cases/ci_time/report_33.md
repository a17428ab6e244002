# CI time

| wall (min) | CPU, user + system (min) | cores | exit status | result | failed |
|---|---|---|---|---|---|
| 33.2 | 61.9 | 2 | 0 | 700 passed, 0 failed | - |
