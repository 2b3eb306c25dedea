#!/bin/sh
# "sh flow/run.sh report" reads an existing build again without rerunning the flow.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
  out=$SIGNOFF_DIR/flow
else
  out=$root/build/flow
fi
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
# abc hangs on a long temporary path
export TMPDIR=/tmp

flow() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    FLOW_HOME="$FLOW_HOME" WORK_HOME="$out" NUM_CORES=2 "$@"
}

mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$out"

if [ "${1:-}" != report ]; then
  rm -rf logs objects reports results
  if ! flow finish >flow.log 2>&1; then
    echo "flow failed, see $out/flow.log" >&2
    exit 1
  fi
fi

# make run hides openroad's exit code behind tee, so only a complete figures file counts
figures=$out/figures.txt
rm -f "$figures"
FIGURES=$figures flow run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=7_figures \
  >report.log 2>&1 || true
pattern='^(setup_slack_ns|hold_slack_ns) = -?[0-9]+\.[0-9]+$|^violations = [0-9]+$'
if [ ! -f "$figures" ] || [ "$(grep -Ec "$pattern" "$figures")" -ne 3 ] \
   || [ "$(wc -l <"$figures")" -ne 3 ]; then
  echo "no figures from the routed design, see $out/report.log" >&2
  exit 1
fi
cat "$figures"
