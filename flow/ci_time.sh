#!/usr/bin/env bash
# The time CI takes, measured as CI runs: a fresh clone of HEAD in a new
# folder with the shared folder beside it, an empty HOME, .ci/run pinned
# to CORES cores (CI's size: 2) under GNU time. Writes doc/ci-time.md, the
# report the README's figure quotes (tests/ci_time.tcl checks the two
# agree and hold the budget). The run measured is checked against the
# report committed before it: readme.ci_time is the one test it may fail
# (a first report, or one for a README changed since).
#
#   flow/ci_time.sh [CORES]
#
# Run it on an otherwise idle machine; it takes as long as CI does.
set -u
cd "$(dirname "$0")/.."
cores=${1:-2}
shared=$(realpath ../shared) || { echo "ci_time: no ../shared beside the repository"; exit 1; }
command -v /usr/bin/time >/dev/null && command -v taskset >/dev/null || { echo "ci_time: needs GNU time and taskset"; exit 1; }
[ "$(nproc --all)" -ge "$cores" ] || { echo "ci_time: this machine has fewer than $cores cores"; exit 1; }
run=$(mktemp -d /tmp/ci_time.XXXXXX)
git clone -q . "$run/repo" || exit 1
ln -s "$shared" "$run/shared"
mkdir "$run/home"
commit=$(git -C "$run/repo" rev-parse --short HEAD)
echo "ci_time: .ci/run of $commit in $run/repo on cores 0-$((cores - 1)); log $run/ci.log"
HOME="$run/home" /usr/bin/time -f "%e %U %S" -o "$run/time" \
    taskset -c "0-$((cores - 1))" "$run/repo/.ci/run" > "$run/ci.log" 2>&1
rc=$?
# GNU time's last line (a failed run's first says so)
read -r wall user sys < <(tail -1 "$run/time")
result=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$run/ci.log" | tail -1)
failed=$(sed -n 's/^FAILED \([^:]*\): .*/\1/p' "$run/ci.log" | sort -u | tr '\n' ' ')
cpu=$(grep -m1 'model name' /proc/cpuinfo | sed 's/.*: //')
{
    echo "# CI time"
    echo
    echo "Written by \`flow/ci_time.sh $cores\`: \`.ci/run\` on a fresh clone of commit"
    echo "$commit, \`../shared\` beside it, an empty \`HOME\`, pinned to $cores cores"
    echo "(\`taskset\`), under GNU time. Machine: $(nproc --all) cores, $cpu;"
    echo "nothing else heavy running."
    echo
    echo "| wall (min) | CPU, user + system (min) | cores | exit status | result | failed |"
    echo "|---|---|---|---|---|---|"
    awk -v w="$wall" -v u="$user" -v s="$sys" -v c="$cores" -v rc="$rc" -v r="$result" -v f="${failed:--}" \
        'BEGIN { printf "| %.1f | %.1f | %d | %d | %s | %s |\n", w / 60, (u + s) / 60, c, rc, r, f }'
} > doc/ci-time.md
cat doc/ci-time.md
