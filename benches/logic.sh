#!/usr/bin/env bash
# ============================================================================
# logic.sh  -  correction logic bench and reset test in Icarus
# ============================================================================

set -euo pipefail

folder=${SIGNOFF_DIR:-build/logic}
mkdir -p "$folder"

# compile
iverilog -g2012 -Wall -o "$folder/correct_tb.vvp" \
    rtl/herpipe_correct.sv rtl/herpipe_correct_tb.sv
iverilog -g2012 -Wall -o "$folder/correct_reset_tb.vvp" \
    rtl/herpipe_correct.sv rtl/herpipe_correct_reset_tb.sv

# run
for bench in correct_tb correct_reset_tb; do
    vvp -n "$folder/$bench.vvp" +vectors=tests/cases/logic_vectors.txt \
        > "$folder/$bench.log" 2>&1 \
        || { cat "$folder/$bench.log"; echo "logic.sh: $bench failed" >&2; exit 1; }
    cat "$folder/$bench.log"
done

# figures present
grep -Eq '^failures = [0-9]+$' "$folder/correct_tb.log" \
    || { echo "logic.sh: no failures figure" >&2; exit 1; }
grep -Eq '^unknown_outputs = [0-9]+$' "$folder/correct_reset_tb.log" \
    || { echo "logic.sh: no unknown_outputs figure" >&2; exit 1; }
