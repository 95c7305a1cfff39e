#!/usr/bin/env bash
# Issue 36's case as filed (tests/fixtures/c-direct-run-timestep, unchanged), run
# by CI every time beside its adaptation (run.sh here). The filed case fails:
# the spec reader refuses its case.toml (the CI spec of its day) before any
# simulation, since issue 33's mend (it has no [sample.step_check]
# unseen_indices, and grid cells without an unseen point). That failure is a
# listed miss: the [[test_miss]] row of spec/known-misses.toml for
# tests/fixtures/c-direct-run-timestep/run.sh, which stands on the list of
# unmet figures and does not fail CI.
# Exit 0 only when the case fails the listed way: its run.sh exits non-zero and
# prints the refusal the row records as its figure (after "exit 1: "). Exit 1
# when the row is gone, the case passes (the row must then leave the file), or
# it fails another way (a simulator abort, issue 36's fault, among them).
# Usage: filed.sh [ECLAT_BINARY] (default target/release/eclat), from the project's root.
set -uo pipefail
bin=${1:-target/release/eclat}
case_sh=tests/fixtures/c-direct-run-timestep/run.sh
file=spec/known-misses.toml
row=$(awk -v t="test = \"$case_sh\"" '
  /^\[\[/ { inrow = 0 }
  $0 == t { inrow = 1 }
  inrow && /^figure = "/ { sub(/^figure = "/, ""); sub(/"$/, ""); print; exit }
' "$file")
if [ -z "$row" ]; then
  echo "filed case: no [[test_miss]] row with a figure for $case_sh in $file"; exit 1
fi
refusal=${row#exit 1: }
if [ "$refusal" = "$row" ] || [ -z "$refusal" ]; then
  echo "filed case: the row's figure does not read 'exit 1: <refusal>': $row"; exit 1
fi
out=$(mktemp /tmp/case-direct-run-timestep-filed-XXXXXX)
trap 'rm -f "$out"' EXIT
bash "$case_sh" "$bin" > "$out" 2>&1
rc=$?
cat "$out"
if [ "$rc" -eq 0 ]; then
  echo "filed case: passes now; remove its [[test_miss]] row from $file"; exit 1
fi
if ! grep -qxF "$refusal" "$out"; then
  echo "filed case: fails, but not the listed way (the row's figure: $row)"; exit 1
fi
echo "filed case: fails the listed way (a listed miss on the list of unmet figures): $refusal"
exit 0
