#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build}/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
drc_deck=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
export TMPDIR=/tmp

rm -rf "$out"
mkdir -p "$out"
cd "$out"

# flow, in its own folder
if ! make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$out" NUM_CORES=2 finish > flow.log 2>&1; then
  tail -30 flow.log >&2
  echo "flow failed: $out/flow.log" >&2
  exit 1
fi

logs=$out/logs/ihp-sg13g2/gleq_pd_pair/base
reports=$out/reports/ihp-sg13g2/gleq_pd_pair/base
results=$out/results/ihp-sg13g2/gleq_pd_pair/base
gds=$results/6_final.gds

# Flops that EN (in[6]) reaches before any flop, in the synthesised netlist: its synchroniser's first stage
# alone, unless EN reaches the state unsynchronised.
en_flops=$(PYTHONPATH="$root" python3 -m gleq.measure.fanout "$results/1_2_yosys.v" --port 'in[6]' --name en_flops \
  --liberty "$flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib") ||
  { echo "no count of the flops on EN from $results/1_2_yosys.v" >&2; exit 1; }

# The kit's main rules. Density is left out, as a rule of the whole chip after fill that a block this small
# can't meet alone, and so are the extra rules, which the kit calls unverified and which double the time.
# The deck exits 1 on violations too, so its report decides then.
status=0
python3 "$drc_deck" --path="$gds" --topcell=gleq_pd_pair --run_dir="$out/drc" --run_mode=flat --mp=1 \
  --no_density --disable_extra_rules > drc.log 2>&1 || status=$?
if [ "$status" -gt 1 ]; then
  tail -20 drc.log >&2
  echo "kit DRC failed: $out/drc.log" >&2
  exit 1
fi

python3 - "$logs" "$reports" "$out/drc" "$status" <<'EOF'
import json
import sys
import xml.etree.ElementTree as tree
from pathlib import Path

logs, reports, drc = (Path(name) for name in sys.argv[1:4])
deck_status = int(sys.argv[4])


def metric(path, key):
    value = json.loads(path.read_text()).get(key)
    if not isinstance(value, (int, float)):
        sys.exit(f"{path}: no figure {key}")
    return value


# worst slack over the slow and fast corners, with the extracted parasitics of the routed block
if "[WARNING STA-16" in (logs / "6_report.log").read_text():
    sys.exit(f"{logs / '6_report.log'}: the final SPEF was not read whole")
setup = metric(logs / "6_report.json", "finish__timing__setup__ws")
hold = metric(logs / "6_report.json", "finish__timing__hold__ws")
for name, slack in (("setup", setup), ("hold", hold)):
    if abs(slack) > 1e3:
        sys.exit(f"{name} slack {slack} ns: no constrained path")

# detailed router: its metric and its report must agree
routed = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
listed = (reports / "5_route_drc.rpt").read_text().count("violation type:")
if routed != listed:
    sys.exit(f"detailed router: {routed} violations in its metric, {listed} in 5_route_drc.rpt")

# kit deck
databases = sorted(drc.glob("*_main.lyrdb"))
if len(databases) != 1:
    sys.exit(f"{drc}: expected one DRC report, found {len(databases)}")
database = tree.parse(databases[0]).getroot()
if database.findtext("top-cell") != "gleq_pd_pair" or database.find("categories") is None:
    sys.exit(f"{databases[0]}: not a DRC report of gleq_pd_pair")
markers = len(database.findall("./items/item"))
if (markers > 0) != (deck_status == 1):
    sys.exit(f"kit DRC: exit status {deck_status} with {markers} markers")

print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"drc_violations = {routed + markers}")
EOF
echo "$en_flops"
