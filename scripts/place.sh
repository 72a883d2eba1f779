#!/usr/bin/env bash
# Place one cell with CP-SAT, widening the search bound from its lower bound up to STEPS times (default 8).
set -euo pipefail

usage() {
  echo "usage: [WEFT=build/bin/weft] [PYTHON=build/venv/bin/python] scripts/place.sh CELL.cdl OUTDIR [STEPS]" >&2
  echo "  STEPS widening steps of one site past the lower bound, default 8" >&2
  exit 4
}

# Arguments
[ $# -eq 2 ] || [ $# -eq 3 ] || usage
cdl=$1
outdir=$2
steps=${3:-8}
[[ $steps =~ ^[0-9]{1,2}$ ]] || usage
[ -f "$cdl" ] || { echo "place.sh: $cdl not found" >&2; exit 4; }
[ -d "$outdir" ] || { echo "place.sh: $outdir is not a folder" >&2; exit 4; }
weft=${WEFT:-build/bin/weft}
python=${PYTHON:-$(dirname "$0")/../build/venv/bin/python}
runner=$(dirname "$0")/../runner/wc_solve.py
cell=$(basename "$cdl" .cdl)
smt2=$outdir/$cell.smt2
lp=$outdir/$cell.lp
solution=$outdir/$cell.sol

# A refused cell must leave no solution behind
rm -f "$solution"

lower=$("$weft" bound "$cdl")
[[ $lower =~ ^[0-9]+$ ]] || { echo "place.sh: weft bound printed '$lower', not a number of sites" >&2; exit 3; }

# Widen by one site while the runner finds no placement
sites=$lower
while true; do
  "$weft" model "$cdl" "$smt2" "$lp" "$sites" >/dev/null
  status=0
  "$python" "$runner" --solver ortools --model "$lp" --out "$solution" || status=$?
  [ "$status" -eq 2 ] || exit "$status"
  [ $((sites - lower)) -lt "$steps" ] || break
  sites=$((sites + 1))
done

step_word=steps
[ "$steps" -eq 1 ] && step_word=step
echo "$cell: no placement within $sites sites after $steps widening $step_word from the lower bound $lower; refused" >&2
exit 2
