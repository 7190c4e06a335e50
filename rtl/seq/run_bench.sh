#!/usr/bin/env bash
# Self-checking testbench of gc_sequencer around the real-number model, printing failures
set -euo pipefail
cd "$(dirname "$0")/../.."

rtl=${1:-rtl/gc_sequencer.sv}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
work=build/seq/bench
mkdir -p "$work"

# -gspecify lets the testbench annotate the delay cells. The kit models' unsupported
# edge paths only draw warnings.
iverilog -g2012 -gspecify -o "$work/seq_bench.vvp" \
    rtl/seq/seq_bench_tb.sv "$rtl" rtl/gibbous_cap_model.sv "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" \
    > "$work/compile.log" 2>&1 || { cat "$work/compile.log" >&2; exit 1; }

vvp -n "$work/seq_bench.vvp" +sdf=rtl/seq/dlygate4sd3.sdf > "$work/run.log" 2>&1 || { cat "$work/run.log" >&2; exit 1; }
grep -v "^SDF\|VCD" "$work/run.log" | grep -v "^$" || true
grep -q "^failures = [0-9]*$" "$work/run.log" || { echo "seq_bench_tb did not finish" >&2; exit 1; }
