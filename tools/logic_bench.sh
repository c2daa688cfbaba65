#!/usr/bin/env bash
# ==========================================================================
#  logic_bench.sh -- Icarus runs of the logic bench and reset test
# ==========================================================================

set -euo pipefail

name=${1:?usage: logic_bench.sh logic|reset [folder] [plusargs]}
root=$(cd "$(dirname "$0")/.." && pwd)
folder=${2:-${SIGNOFF_DIR:-$root/build/logic_bench/$name}}
shift $(( $# >= 2 ? 2 : 1 ))

rtl=(rtl/heron_synchronizer.sv rtl/heron_flip_counter.sv rtl/heron_frame.sv rtl/heron_logic.sv)

case $name in
    logic) bench=tests/logic/heron_logic_tb.sv; figure=failures;        rtl+=(rtl/heron_model.sv) ;;
    reset) bench=tests/logic/reset_tb.sv;       figure=unknown_outputs ;;
    *)     echo "logic_bench.sh: no bench named $name" >&2; exit 2 ;;
esac

for tool in iverilog vvp; do
    command -v $tool >/dev/null || { echo "logic_bench.sh: $tool is missing" >&2; exit 2; }
done

# Compile and run
mkdir -p "$folder"
cd "$root"
iverilog -g2012 -o "$folder/$name.vvp" "$bench" "${rtl[@]}"

status=0
vvp -n "$folder/$name.vvp" "$@" > "$folder/$name.log" 2>&1 || status=$?
cat "$folder/$name.log"

# A run that stopped early prints no figure, and one figure line is expected
lines=$(grep -cE "^$figure = [0-9]+\$" "$folder/$name.log" || true)
if [ "$status" -ne 0 ] || [ "$lines" -ne 1 ] || grep -q '^ERROR' "$folder/$name.log"; then
    echo "logic_bench.sh: $name did not finish with one $figure line (exit $status)" >&2
    exit 1
fi
