#!/usr/bin/env bash
# Long run with progress
set -u

if [ $# -lt 2 ]; then
    echo "usage: $0 LOG COMMAND [ARGUMENT...]" >&2
    exit 2
fi
log=$1
shift

# Start the run with its output kept in the log
mkdir -p "$(dirname "$log")"
echo "running: $* (output in $log)"
start=$(date +%s)
"$@" >"$log" 2>&1 &
run=$!

# Report the elapsed minutes until the run ends
# The heartbeat stops after 24 hours, and the wait below still holds until the run ends.
for minute in $(seq 1 1440); do
    timeout 60 tail --pid="$run" -f /dev/null && break
    echo "still running after $minute min"
done

# Pass on the output and the exit status
status=0
wait "$run" || status=$?
cat "$log"
elapsed=$(( $(date +%s) - start ))
echo "finished after $(( elapsed / 60 )) min $(( elapsed % 60 )) s with exit status $status"
exit "$status"
