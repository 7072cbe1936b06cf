#!/usr/bin/env bash
# ============================================================================
# netlist.sh -- sequencer gate netlist for ngspice
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"

cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
liberty=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
out=${1:-build/seq}
routed=${2:-}
mkdir -p "$out"

# ----------------------------------------------------------------------------
# Synthesis, or the routed netlist of the flow when one is given
# ----------------------------------------------------------------------------
if [ -n "$routed" ]; then
    yosys -q -l "$out/yosys.log" -p "
        read_liberty -lib $liberty
        read_verilog $routed
        hierarchy -check -top apuchop_seq
        check -assert
        write_json $out/apuchop_seq.json
    "
else
    # dfrbp_2 and the clock-gating cells stay unused, as in the kit's OpenROAD
    # platform, so that the flow and the SPICE netlist map alike.
    yosys -q -l "$out/yosys.log" -p "
        read_liberty -lib $liberty
        read_slang rtl/apuchop_seq.sv
        synth -top apuchop_seq -flatten
        dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_2
        opt_clean
        abc -liberty $liberty -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1
        opt_merge -share_all
        hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
        opt_clean -purge
        rename -enumerate
        check -assert
        stat -liberty $liberty
        write_verilog -noattr $out/apuchop_seq.v
        write_json $out/apuchop_seq.json
    "
fi

# ----------------------------------------------------------------------------
# SPICE subcircuit
# ----------------------------------------------------------------------------
python3 scripts/seq/spice_netlist.py "$out/apuchop_seq.json" "$cells/cdl/sg13g2_stdcell.cdl" \
    "$out/apuchop_seq.spice" --top apuchop_seq \
    --ports "clk pd bias_en chop_en chop_clk out_rst ready dvdd vss" \
    --source scripts/seq/netlist.sh

echo "wrote $out/apuchop_seq.spice"
