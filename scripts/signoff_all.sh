#!/usr/bin/env bash
# Run every sign-off configuration; only PASS and OPEN let the check go on.
# The configurations run side by side, so the short one fills the cores that
# the long one leaves idle near its end, and their logs are printed in turn.
set -uo pipefail
status=0
logs=$(mktemp -d)
configs=()
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  configs+=("$config")
  name=$(basename "$config" .toml)
  echo "== signoff run $config (started)"
  # the drawn stage has three corners, so it takes three cores
  jobs=$(nproc)
  case "$name" in pa_output) jobs=3 ;; esac
  ( signoff run -j "$jobs" "$config" > "$logs/$name.log" 2>&1; echo $? > "$logs/$name.code" ) &
done
wait

for config in "${configs[@]}"; do
  name=$(basename "$config" .toml)
  echo "== signoff run $config"
  cat "$logs/$name.log"
  code=$(cat "$logs/$name.code" 2>/dev/null || echo 1)
  verdict=$(tail -n 1 "$logs/$name.log")
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ "$code" -eq 0 ] || status=1 ;;
    *) echo "verdict not accepted: $verdict (exit $code)"; status=1 ;;
  esac
done
rm -rf "$logs"
exit $status
