#!/usr/bin/env bash
# The main job: the whole IP at typical. Runs the regulate bench through signoff
# (figures at 100 uA and 10 uA), then runs the same generated decks once more with
# their waveforms written out, and prints the segment count against the rail
# (scripts/segcount.py). Plots go to build/sim/ (docs/plots holds committed copies
# made by `make plots`).
set -euo pipefail
cd "$(dirname "$0")/.."
PY=${PY:-/usr/bin/python3}
out=build/sim
mkdir -p "$out"
signoff sim signoff/codalift.toml regulate --corner tt --at iload=100u,10u | tee "$out/regulate_tt.txt"
runs=build/signoff/codalift.sim.regulate/spec/regulate
pids=()
for load in 100u 10u; do
  src="$runs/tt_iload_$load/run.sp"
  [ -f "$src" ] || { echo "run_sim: $src is missing" >&2; exit 1; }
  work="$out/tt_$load"
  mkdir -p "$work"
  # the same deck, with a control block that writes the waveforms needed
  sed '/^\.end$/d' "$src" > "$work/trace.sp"
  cat >> "$work/trace.sp" <<'CTL'
.control
run
linearize v(RAIL) v(xdut.EN1) v(xdut.EN2) v(xdut.EN3) v(xdut.EN4) v(xdut.CK2) v(VDD)
wrdata trace.txt v(RAIL) v(xdut.EN1) v(xdut.EN2) v(xdut.EN3) v(xdut.EN4) v(xdut.CK2) v(VDD)
.endc
.end
CTL
  (cd "$work" && ngspice -b trace.sp > trace.log 2>&1) &
  pids+=($!)
done
for p in "${pids[@]}"; do wait "$p" || { echo "run_sim: ngspice failed" >&2; exit 1; }; done
for load in 100u 10u; do
  echo "== tt, $load"
  "$PY" scripts/segcount.py "$out/tt_$load/trace.txt" --from 3e-6 \
      --png "$out/segcount_tt_$load.png" --title "tt, iload = $load: regulate, window 3..7 us"
done
