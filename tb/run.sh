#!/usr/bin/env bash
# Sequencer benches
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-${1:-$root/build/tb/seq_bench}}
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
osdi=$root/build/model/gersa_envelope.osdi
mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$root"

fail() {
    echo "seq_bench: $1"
    exit 1
}

# Check the tools and inputs
for tool in iverilog vvp ngspice verilator python3; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done
for file in "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$osdi"; do
    [ -f "$file" ] || fail "$file is missing"
done

# Compile the sequencer with the kit's functional cell models
compile() {
    local top=$1 output=$2
    shift 2
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s "$top" -o "$output" \
        "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" rtl/gersa_seq.sv "$@" \
        > "$output.log" 2>&1 || { tail -5 "$output.log"; fail "iverilog could not compile $top"; }
}

echo "seq_bench: compiling the RTL for d_cosim"
compile gersa_seq_cosim "$work/gersa_seq_cosim.vvp" tb/gersa_seq_cosim.sv

# Run the d_cosim bench. ngspice lowers the case of sim_args and hangs on a
# missing file, so the compiled file is named in lower case and checked first.
python3 tb/seq_stimulus.py "$work/stimulus.inc"
rm -f "$work/seq_bench.txt"
echo "seq_bench: running tb/seq_bench.sp in ngspice"
(cd "$work" && envelope_osdi=$osdi ngspice -b "$root/tb/seq_bench.sp" > ngspice.log 2>&1) \
    || { tail -5 "$work/ngspice.log"; fail "ngspice failed"; }
if grep -E -i -m 3 '^\s*error|simulation interrupted|timestep too small|no such|unable to|cannot open|incomplete' "$work/ngspice.log"; then
    fail "ngspice reported the errors above, see $work/ngspice.log"
fi
[ -s "$work/seq_bench.txt" ] || fail "ngspice wrote no seq_bench.txt"

# Check the waveforms against the state table
python3 tb/seq_check.py --coverage "$work/seq_bench.txt" > "$work/seq_check.log" 2>&1 \
    || { cat "$work/seq_check.log"; fail "the check could not read the waveforms"; }
checks=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$work/seq_check.log")
failed=$(sed -n 's/^failed_checks = \([0-9][0-9]*\)$/\1/p' "$work/seq_check.log")
[ -n "$checks" ] && [ -n "$failed" ] || fail "the check printed no count, see $work/seq_check.log"
grep '^seq_check:\|^miss ' "$work/seq_check.log" | head -20 || true
echo "seq_bench: d_cosim bench, $failed of $checks checks failed"

# Run the reset test
echo "seq_bench: running the reset test"
compile gersa_seq_reset_tb "$work/gersa_seq_reset_tb.vvp" tb/gersa_seq_reset_tb.sv
vvp -n "$work/gersa_seq_reset_tb.vvp" > "$work/reset_tb.log" 2>&1 \
    || { tail -5 "$work/reset_tb.log"; fail "the reset test did not finish"; }
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/reset_tb.log")
[ -n "$unknown" ] || fail "the reset test printed no count, see $work/reset_tb.log"
grep '^reset_tb:' "$work/reset_tb.log" | head -20 || true

# Lint the RTL, with a plain model of the clock gate cell
echo "seq_bench: linting rtl/gersa_seq.sv"
status=0
verilator --lint-only -Wall --top-module gersa_seq tb/lint/sky130_fd_sc_hd__or2_1.sv rtl/gersa_seq.sv \
    > "$work/lint.log" 2>&1 || status=$?
findings=$(grep -E '^%(Warning|Error)' "$work/lint.log" | grep -E -v -c '^%Error: Exiting due to' || true)
if [ "$status" -ne 0 ] && [ "$findings" -eq 0 ]; then
    tail -5 "$work/lint.log"
    fail "verilator failed without a finding"
fi
grep -E '^%(Warning|Error)' "$work/lint.log" | head -20 || true
echo "seq_bench: lint, $findings findings"

# Print the figures, with the lint findings counted as failures
echo "failures = $((failed + findings))"
echo "unknown_outputs = $unknown"
