CI runs `.ci/run`. `make test` takes 40 minutes pinned to 2 cores (`taskset
-c 0,1`, 70 CPU-minutes), as `flow/ci_time.sh` measured it.
