#!/usr/bin/env bash
# KAHTI logic through the ORFS flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"

# start from an empty run folder
rm -rf "$work"
mkdir -p "$work"
cp "$root"/flow/config.mk "$root"/flow/constraint.sdc "$root"/flow/tracks.tcl \
   "$root"/flow/fastroute.tcl "$root"/flow/post_cts.tcl "$root"/flow/final_figures.tcl "$work"/

# gather the RTL as the logic bench does
rtl=$(cd "$root" && PYTHONPATH=model python3 -c \
  'from kahti import logicsim; print(" ".join(str(path) for path in logicsim.sources()))')
echo "flow: RTL files: $rtl"
echo "$rtl" | tr ' ' '\n' > "$work/rtl_files.txt"
sha256sum $rtl > "$work/rtl_sha256.txt"

# run the stock flow to the final routed design
echo "flow: ORFS in $flow_home, platform ihp-sg13g2, run folder $work"
/usr/bin/time -f "flow: %e s wall, %U s user, %S s system" -o "$work/time.txt" \
  make -C "$flow_home" --no-print-directory \
    DESIGN_CONFIG="$work/config.mk" WORK_HOME="$work" \
    KAHTI_FLOW="$work" KAHTI_RTL="$rtl" finish 2>&1 | tee "$work/flow.log"
cat "$work/time.txt"

# check the final design is there
for name in 6_final.odb 6_final.gds 6_final.spef; do
  if [ ! -s "$work/results/ihp-sg13g2/kahti_logic/base/$name" ]; then
    echo "flow: $name is missing" >&2
    exit 1
  fi
done
echo "flow: done"
