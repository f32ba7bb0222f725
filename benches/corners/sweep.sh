#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# sweep.sh    block decks at the crossed corners
# ---------------------------------------------------------------------------

set -u
cd "$(dirname "$0")/../.."

CONFIG=benches/corners/crossed.toml
OUT=${CORNERS_OUT:-build/runs/corners/sweep}
RESULTS=${CORNERS_RESULTS:-build/corners/results.md}
JOBS=${CORNERS_JOBS:-2}

# The sampler's decision, trim, hold and ripple decks run in its own
# configuration, which holds the sf and fs processes at -40 C as corners.
BENCHES=${CORNERS_BENCHES:-"tx_driver tx_clkbuf tx_clkdiv tx_ser2 tx_mux4
  rx_clkrx rx_clkbuf rx_clkdiv rx_demux rx_sampler_cal"}
CORNERS=${CORNERS_LIST:-"ss_n40C_1v71 ss_n40C_1v89 ff_125C_1v71
  sf_025C_1v80_rc_high sf_025C_1v80_rc_low
  fs_025C_1v80_rc_high fs_025C_1v80_rc_low
  sf_n40C_1v71_rc_high fs_n40C_1v71_rc_high"}

# ---------------------------------------------------------------------------
# One run
# ---------------------------------------------------------------------------

run_one() {
  bench=$1
  corner=$2
  folder=$OUT/$bench/$corner
  mkdir -p "$folder"
  signoff sim "$CONFIG" "$bench" --corner "$corner" -j 1 --out "$folder/sim" \
    > "$folder/sim.log" 2>&1
  echo $? > "$folder/status"
}
export -f run_one
export CONFIG OUT

# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------

# Each signoff sim gets one core, and at most JOBS of them run at once.
signoff validate "$CONFIG" || exit 1
rm -rf "$OUT"
mkdir -p "$OUT"

for bench in $BENCHES; do
  for corner in $CORNERS; do
    echo "$bench $corner"
  done
done | xargs -P "$JOBS" -L 1 bash -c 'run_one "$0" "$1"'

# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

build/venv/bin/python benches/corners/results.py --out "$OUT" --results "$RESULTS" \
  --benches $BENCHES --corners $CORNERS
