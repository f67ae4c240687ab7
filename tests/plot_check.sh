#!/usr/bin/env bash
# Plot tools on small cases
set -uo pipefail
cd "$(dirname "$0")/.."
python=${1:-/usr/bin/python3}
out=${2:-build/plot-check}
rm -rf "$out"
mkdir -p "$out"
failed=0

# Pass only a run that exits 0 and leaves a PNG
check() {
  local name=$1 png=$2
  shift 2
  echo "plot-check: $name"
  if ! "$python" "$@" > "$out/$name.log" 2>&1; then
    echo "plot-check: $name failed" >&2; sed 's/^/  /' "$out/$name.log" >&2; failed=$((failed + 1)); return
  fi
  if [ ! -s "$png" ] || [ "$(head -c 4 "$png" | od -An -c | tr -d ' ')" != '211PNG' ]; then
    echo "plot-check: $name wrote no PNG at $png" >&2; failed=$((failed + 1)); return
  fi
  echo "plot-check: $name wrote $(stat -c %s "$png") bytes"
}

check plot_eye "$out/eye.png" tools/plot_eye.py tests/cases/plot_eye.txt --out "$out/eye.png" --title "test case"
check plot_channel "$out/channel.png" tools/plot_channel.py --short tests/cases/plot_s21_short.txt \
  --long tests/cases/plot_s21_long.txt --output "$out/channel.png"
check training_trace "$out/trace.png" tools/training_trace.py tests/cases/plot_training_trace.txt --out "$out/trace.png" \
  --title "test case"

# A garbled or missing trace must stop the tool with a line number or a path
for name in plot_training_trace_garbled plot_training_trace_absent; do
  echo "plot-check: $name"
  if "$python" tools/training_trace.py "tests/cases/$name.txt" --out "$out/$name.png" --title "test case" > "$out/$name.log" 2>&1; then
    echo "plot-check: training_trace accepted $name" >&2; failed=$((failed + 1))
  elif ! grep -q "training_trace: error: .*$name" "$out/$name.log"; then
    echo "plot-check: training_trace did not name $name in its error" >&2; failed=$((failed + 1))
  fi
done

check plot_margin_scan "$out/margin_scan.png" tools/plot_margin_scan.py tests/cases/plot_margin_scan.txt \
  --out "$out/margin_scan.png" --title "test case"

# A scan table without its edge line must fail and write nothing
echo "plot-check: plot_margin_scan on a garbled table"
if "$python" tools/plot_margin_scan.py tests/cases/plot_margin_scan_garbled.txt --out "$out/garbled.png" --title "test case" \
     > "$out/garbled.log" 2>&1 || [ -e "$out/garbled.png" ]; then
  echo "plot-check: plot_margin_scan accepted a garbled table" >&2; failed=$((failed + 1))
else
  echo "plot-check: plot_margin_scan refused it: $(tail -1 "$out/garbled.log")"
fi

if [ $failed -eq 0 ]; then echo "plot-check: pass"; else echo "plot-check: FAIL ($failed)"; fi
exit $((failed > 0))
