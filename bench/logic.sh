#!/usr/bin/env bash
# Self-checking bench of bluvane_cal around the real-number model, in Icarus; prints failures and the longest search.
set -euo pipefail
out="${SIGNOFF_DIR:?not run by signoff}"
params=model/params_tt.txt
sources=(rtl/bluvane_trim_pkg.sv rtl/bluvane_cal.sv model/bluvane_model.sv tb/bluvane_cal_model_tb.sv)

for file in "${sources[@]}" "$params"; do
  if [ ! -s "$file" ]; then
    echo "logic bench: $file is missing" >&2
    exit 1
  fi
done

iverilog -g2012 -Wall -o "$out/logic.vvp" "${sources[@]}" >&2
vvp -n "$out/logic.vvp" +model_params="$params" > "$out/logic.log"
grep -E '^(FAIL|case) ' "$out/logic.log" >&2 || true

# The figures are printed once, after the last case, so a run cut short leaves none.
figures=()
for name in failures max_cycles; do
  found=$(grep -c -E "^$name = [0-9]+$" "$out/logic.log" || true)
  if [ "$found" != 1 ]; then
    echo "logic bench: $found lines of $name in $out/logic.log" >&2
    exit 1
  fi
  figures+=("$(grep -E "^$name = [0-9]+$" "$out/logic.log")")
done
if ! grep -q -E '^searches = [1-9][0-9]*$' "$out/logic.log"; then
  echo "logic bench: no search ran" >&2
  exit 1
fi
printf '%s\n' "${figures[@]}"
