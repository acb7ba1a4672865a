#!/usr/bin/env bash
# ==============================================================================
# kazbo_phase_logic.sh      phase logic benches in Icarus
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/../.."

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

run=$(realpath -m "${SIGNOFF_DIR:-build/logic}")
mkdir -p "$run"

# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------
iverilog -g2012 -Wall -o "$run/reset.vvp" tests/logic/kazbo_phase_reset_tb.sv rtl/kazbo_phase.sv
vvp -n "$run/reset.vvp" | tee "$run/reset.log"
grep -Eq '^unknown_outputs = [0-9]+$' "$run/reset.log" \
    || { echo "reset test printed no result" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Self-checking bench, own switch-node stimulus
# ------------------------------------------------------------------------------
iverilog -g2012 -Wall -o "$run/phase.vvp" tests/logic/kazbo_phase_tb.sv \
    tests/logic/kazbo_phase_checker.sv rtl/kazbo_phase.sv
vvp -n "$run/phase.vvp" | tee "$run/phase.log"
grep -Eq '^failures = [0-9]+$' "$run/phase.log" \
    || { echo "phase bench printed no result" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Self-checking bench, converter model
# ------------------------------------------------------------------------------
# The bench reads no waveform, so the model writes its own to /dev/null.
iverilog -g2012 -o "$run/model.vvp" tests/logic/kazbo_model_tb.sv \
    tests/logic/kazbo_phase_checker.sv model/kazbo_model.sv rtl/kazbo_phase.sv
mapfile -t values < <(grep '^+' tests/cases/logic/model_values.args)
vvp -n "$run/model.vvp" "${values[@]}" +wave=/dev/null | tee "$run/model.log"
grep -Eq '^failures = [0-9]+$' "$run/model.log" \
    || { echo "model bench printed no result" >&2; exit 1; }
