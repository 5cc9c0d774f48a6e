#!/usr/bin/env bash
# ==============================================================================
# signoff_all: whole sign-off run on each configuration
# ==============================================================================
set -uo pipefail
cd "$(dirname "$0")/.."
status=0

echo "== signoff/pending: figures not yet met and parts not yet built"
cat signoff/pending

# Each configuration; PASS or OPEN accepted
for cfg in signoff/*.toml; do
  case "$cfg" in *.limits.toml) continue ;; esac
  echo "== signoff run $cfg"
  log="build/signoff_run_$(basename "$cfg" .toml).log"
  mkdir -p build
  signoff run "$cfg" 2>&1 | tee "$log"
  verdict=$(tail -n 1 "$log")
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) echo "== $cfg: $verdict" ;;
    *) echo "== $cfg: not accepted: $verdict" >&2; status=1 ;;
  esac
done
exit $status
