# CI time

| wall (min) | CPU, user + system (min) | cores | exit status | result | failed |
|---|---|---|---|---|---|
| 40.0 | 70.2 | 2 | 0 | 700 passed, 0 failed | - |
