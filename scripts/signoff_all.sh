#!/usr/bin/env bash
# Run every sign-off configuration; only PASS and OPEN let the check go on.
set -uo pipefail
status=0
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  echo "== signoff run $config"
  log=$(mktemp)
  signoff run "$config" 2>&1 | tee "$log"
  code=${PIPESTATUS[0]}
  verdict=$(tail -n 1 "$log")
  rm -f "$log"
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ "$code" -eq 0 ] || status=1 ;;
    *) echo "verdict not accepted: $verdict (exit $code)"; status=1 ;;
  esac
done
exit $status
