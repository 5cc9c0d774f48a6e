#!/usr/bin/env bash
# ==============================================================================
# run_sim: whole IP at typical, figures and segment count
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
PY=${PY:-/usr/bin/python3}
out=build/sim
mkdir -p "$out"

# signoff sim exits non-zero when a row is missed; the figures are printed either
# way, and the decks it leaves are checked below.
signoff sim signoff/codalift.toml regulate --corner tt --at iload=100u,10u | tee "$out/regulate_tt.txt" || true
grep -q "^regulate tt iload=100u: rail_min=" "$out/regulate_tt.txt" \
  || { echo "run_sim: the regulate bench printed no figures" >&2; exit 1; }

# Waveform reruns of the same decks
runs=build/signoff/codalift.sim.regulate/spec/regulate
pids=()
for load in 100u 10u; do
  src="$runs/tt_iload_$load/run.sp"
  [ -f "$src" ] || { echo "run_sim: $src is missing" >&2; exit 1; }
  work="$out/tt_$load"
  mkdir -p "$work"
  cp "$runs/tt_iload_$load/cells.spice" "$work/"
  # signoff's ngspice settings (compatibility mode hsa, one thread): without them
  # the same deck follows another trajectory
  cp build/signoff/codalift.sim.regulate/spice/.spiceinit "$work/"
  # the same deck, with a control block that writes the waveforms needed
  sed '/^\.end$/d' "$src" > "$work/trace.sp"
  cat >> "$work/trace.sp" <<'CTL'
.control
run
wrdata trace.txt v(RAIL) v(xdut.EN1) v(xdut.EN2) v(xdut.EN3) v(xdut.EN4) v(xdut.CK2) v(VDD)
quit
.endc
.end
CTL
  (cd "$work" && ngspice trace.sp < /dev/null > trace.log 2>&1) &
  pids+=($!)
done
for p in "${pids[@]}"; do wait "$p" || { echo "run_sim: ngspice failed" >&2; exit 1; }; done

# Segment count against the rail
for load in 100u 10u; do
  echo "== tt, $load"
  "$PY" scripts/segcount.py "$out/tt_$load/trace.txt" --from 3e-6 \
      --png "$out/segcount_tt_$load.png" --title "tt, iload = $load: regulate, window 3..7 us"
done
