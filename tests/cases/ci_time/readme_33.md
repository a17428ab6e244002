CI runs `.ci/run`. `make test` takes 33 minutes pinned to 2 cores (`taskset
-c 0,1`, 62 CPU-minutes), as `flow/ci_time.sh` measured it.
