#!/usr/bin/env bash
# Bench log follower
set -u

if [ $# -lt 2 ]; then
  echo "usage: follow_bench.sh LOG COMMAND [ARGUMENT...]" >&2
  exit 2
fi
log=$1
shift

output=$(mktemp)
errors=$(mktemp)
stamp=$(mktemp)
trap 'rm -f "$output" "$errors" "$stamp"' EXIT

# start the command, keeping its output for the end
# A background command ignores SIGINT in a script, so the trap is reset to let Ctrl-C reach it.
( trap - INT; exec "$@" >"$output" 2>"$errors" ) &
pid=$!
trap 'kill -TERM "$pid" 2>/dev/null' TERM HUP
trap 'interrupted=1' INT
interrupted=0

# wait for this run's log
# signoff empties its run folder as it starts, so a log older than the stamp is an earlier run's.
fresh() { [ -f "$log" ] && [ "$log" -nt "$stamp" ]; }
echo "follow_bench: waiting for $log"
while kill -0 "$pid" 2>/dev/null && ! fresh; do
  sleep 1
done

# follow it until the command ends
if fresh; then
  tail -n +1 -f --pid="$pid" "$log"
else
  echo "follow_bench: the command wrote no new $log"
fi

# end with the command's own output and exit code
while :; do
  wait "$pid"
  code=$?
  kill -0 "$pid" 2>/dev/null || break
done
cat "$output"
cat "$errors" >&2
[ "$interrupted" = 1 ] && [ "$code" = 0 ] && code=130
exit "$code"
