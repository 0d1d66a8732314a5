#!/usr/bin/env bash
# Deliberate test bug: one input transistor's length doubled in a copy of the kit
#
# Copies the kit's netlist and model folders under build/, doubles L of M0 in NAND2xp5_ASAP7_75t_R of the copied R
# netlist, the n-channel device on pin A at the foot of the pull-down stack, and builds the set named by its
# argument (ci where none is given) with PDK_ROOT pointing at the copy. Signoff's arcs check simulates the kit's
# own netlist, so it is to catch the slower cell.
set -euo pipefail
cd "$(dirname "$0")/../.."
set_name="${1:-ci}"

# copy the kit's netlists and models
copy=build/fault_kit
rm -rf "$copy"
mkdir -p "$copy/asap7"
cp -r "$PDK_ROOT/asap7/netlist" "$PDK_ROOT/asap7/models" "$copy/asap7/"
echo "doubled_length: kit copied to $copy"

# double the one length
python3 - "$copy/asap7/netlist/asap7sc7p5t_28_R.sp" <<'PYTHON'
import re
import sys

path = sys.argv[1]
lines = open(path).read().split("\n")
start = lines.index(".subckt NAND2xp5_ASAP7_75t_R VSS VDD A B Y")
at = next(number for number in range(start, len(lines)) if lines[number].startswith("M0 "))
changed = re.sub(r"\bL=2e-08\b", "L=4e-08", lines[at])
if changed == lines[at]:
    sys.exit(f"doubled_length: no L=2e-08 on line {at + 1} of {path}")
lines[at] = changed
open(path, "w").write("\n".join(lines))
print(f"doubled_length: line {at + 1} of {path} now reads {changed.split('$')[0].strip()}")
PYTHON

# build against the copy
PDK_ROOT="$copy" make lib SET="$set_name"
