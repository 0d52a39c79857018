#!/usr/bin/env bash
# Trim logic bench
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-$root/build/logic}}
mkdir -p "$out"
log=$out/efpa_trim_sar_tb.log

# Compile the bench
echo "compiling efpa_trim_sar_tb into $out"
iverilog -g2012 -Wall -s efpa_trim_sar_tb -o "$out/efpa_trim_sar_tb.vvp" \
    "$root/rtl/efpa_trim_sar.sv" "$root/tb/efpa_trim_sar_tb.sv"

# Run, keeping progress on the console and out of the figures
set +e
(cd "$out" && vvp -n efpa_trim_sar_tb.vvp) > "$log" 2>&1
status=$?
set -e
grep -v -E '^(failures|unknown_outputs) = ' "$log" || true

# Print the figures only from a bench that reached its end
if [[ $status -ne 0 ]] || ! grep -q '^efpa_trim_sar bench complete$' "$log"; then
    echo "efpa_trim_sar bench did not run to its end (vvp exit $status), see $log" >&2
    exit 1
fi
for name in failures unknown_outputs; do
    count=$(grep -c -E "^$name = [0-9]+$" "$log" || true)
    if [[ $count -ne 1 ]]; then
        echo "efpa_trim_sar bench printed $name $count times, see $log" >&2
        exit 1
    fi
    grep -E "^$name = [0-9]+$" "$log"
done
