#!/usr/bin/env bash
# Standard-cell flow of bluvane_cal; prints its violations and its slack at the slow and fast corners.
set -euo pipefail
out="${SIGNOFF_DIR:?not run by signoff}"

# Two threads at most, because the flow runs beside the analogue benches.
FLOW_THREADS=2 bash flow/run.sh "$out/flow" >&2
python3 tools/flow_report.py --work "$out/flow"
