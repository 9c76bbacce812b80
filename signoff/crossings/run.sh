#!/usr/bin/env bash
# Runs each block's shortest bench, and the whole channel's hit and test-mode benches, once at every
# crossing, and gathers what signoff printed.
set -u
out=${1:-build/crossings}
config=signoff/crossings/crossings.toml
benches="csa_loop charge noise frame_hygiene disc_burst az_loop cmfb_loop phase startup ctrl hits inject inject_exit"
corners="ss_hot_low ff_hot_low ff_cold_high ss_rc_low ff_rc_high"
mkdir -p "$out"

# RUNS
# Four at a time, one thread and one folder each. --samples 0 leaves out the mismatch rows, which
# belong to the three corners.
for corner in $corners; do
  for bench in $benches; do
    echo "$bench $corner"
  done
done | xargs -P 4 -n 2 sh -c \
  'signoff sim '"$config"' "$0" --corner "$1" --samples 0 --out '"$out"'/"$0.$1" > '"$out"'/"$0.$1".log 2>&1; echo "exit $?" >> '"$out"'/"$0.$1".log'

# SUMMARY
status=0
for corner in $corners; do
  for bench in $benches; do
    log="$out/$bench.$corner.log"
    echo "== $bench at $corner"
    grep -v '^Not a sign-off' "$log"
    grep -q '^exit 0$' "$log" || status=1
  done
done > "$out/summary.txt"
cat "$out/summary.txt"
exit $status
