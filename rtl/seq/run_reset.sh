#!/usr/bin/env bash
# Reset test of gc_sequencer on the RTL and on its synthesised netlist, printing unknown_outputs
set -euo pipefail
cd "$(dirname "$0")/../.."

kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
work=build/seq/reset
rm -rf "$work"
mkdir -p "$work"

# netlist with the kit's typical cells
export TMPDIR=/tmp
yosys -q -l "$work/synth.log" -p "
    read_liberty -lib $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    read_verilog -sv rtl/gc_sequencer.sv
    synth -flatten -top gc_sequencer
    dfflibmap -liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    abc -liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    opt_clean
    write_verilog -noattr $work/gc_sequencer_synth.v" > /dev/null \
    || { cat "$work/synth.log" >&2; echo "run_reset: synthesis failed" >&2; exit 1; }

total=0
for design in rtl/gc_sequencer.sv "$work/gc_sequencer_synth.v"; do
    name=$(basename "$design" .sv)
    name=${name%.v}
    iverilog -g2012 -o "$work/$name.vvp" rtl/seq/seq_reset_tb.sv "$design" \
        "$kit/verilog/sg13g2_stdcell.v" "$kit/verilog/sg13g2_udp.v" > "$work/$name.compile.log" 2>&1 \
        || { cat "$work/$name.compile.log" >&2; echo "run_reset: $design did not compile" >&2; exit 1; }
    vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 \
        || { cat "$work/$name.log" >&2; echo "run_reset: $design did not run" >&2; exit 1; }

    summary=$(grep "^checked " "$work/$name.log" || true)
    read -r _ checked _ unknown _ wrong <<< "$summary"
    if [ "${checked:-}" != 18 ] || ! [[ "${unknown:-}" =~ ^[0-9]+$ && "${wrong:-}" =~ ^[0-9]+$ ]]; then
        cat "$work/$name.log" >&2
        echo "run_reset: $design: expected 18 outputs checked (6 outputs, 3 clock cases)" >&2
        exit 1
    fi
    grep -v "^checked \|\$finish" "$work/$name.log" || true
    echo "$design: $checked outputs checked, $unknown unknown, $wrong at a wrong level"
    if [ "$wrong" != 0 ]; then
        echo "run_reset: $design leaves $wrong outputs at a wrong level after reset" >&2
        exit 1
    fi
    total=$((total + unknown))
done

echo "unknown_outputs = $total"
