#!/bin/sh
# The loop deck run on the hand-written cells, whatever netlist the configuration supplies,
# with the core's estimated wire loads.
set -eu

root=$(pwd)
deck=$SIGNOFF_DIR/loop_schematic.sp
{
    head -n 1 benches/loop.sp
    echo ".include $SIGNOFF_HEADER"
    echo ".include $root/benches/gs_core_schematic.spice"
    tail -n +2 benches/loop.sp \
        | sed -e "s|^\.include \(.*\)|.include $root/benches/\1|" \
              -e "s|^\(XCORE .*\) gs_core$|\1 gs_core_schematic|"
} > "$deck"

# the fixture's default gain and hold follow the header, and the last .param wins, so a run's
# own settings are stated again ahead of .end
for name in gain hold; do
    setting=$(grep -E "^\.param $name=" "$SIGNOFF_HEADER" || true)
    if [ -n "$setting" ]; then
        sed -i "s|^\.end\$|$setting\n.end|" "$deck"
    fi
done
if ! grep -q ' gs_core_schematic$' "$deck"; then
    echo "loop_schematic: no gs_core instance found in benches/loop.sp" >&2
    exit 1
fi

cd "$SIGNOFF_DIR"
if ! ngspice -b loop_schematic.sp > loop_schematic.log 2>&1; then
    cat loop_schematic.log >&2
    exit 1
fi

# ngspice exits 0 after a failed measure, so its log is searched
if grep -i -E '^error|failed|no convergence|timestep too small' loop_schematic.log >&2; then
    exit 1
fi
count=$(grep -c -E '^pm_deg = ' loop_schematic.log || true)
if [ "$count" -ne 3 ]; then
    echo "loop_schematic: expected 3 phase margins, found $count" >&2
    exit 1
fi
grep -E '^(pm_deg|crossover_mhz|gain_setting|hold_setting) = ' loop_schematic.log
