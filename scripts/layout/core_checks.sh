#!/bin/sh
# ============================================================================
# core_checks.sh -- own finger, latch-up and wide-metal checks of the core
# ============================================================================
# Every check runs even after one fails, so that one run lists every miss.
gds=build/layout/apuchop_core.gds
status=0

python3 scripts/layout/fingers.py --gds $gds --top apuchop_core \
    --schematic spice/core.spice spice/chop_in.spice spice/stage1.spice || status=1
python3 scripts/layout/latchup.py --gds $gds --top apuchop_core || status=1
python3 scripts/layout/widespace.py --gds $gds --top apuchop_core || status=1

exit $status
