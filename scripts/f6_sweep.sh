#!/usr/bin/env bash
# ==============================================================================
# f6_sweep: regulate at 90, 100 and 110 uA, ss_cold and ff_hot
# ==============================================================================
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/f6
mkdir -p "$out"
status=0

for corner in ss_cold ff_hot; do
  signoff sim signoff/codalift.toml regulate --corner "$corner" \
    --at iload=90u,100u,110u -j 2 --out "$out/$corner" > "$out/$corner.log" 2>&1 \
    || status=1
  grep -E "^regulate $corner" "$out/$corner.log" || { echo "f6: no figures at $corner" >&2; status=1; }
done

exit $status
