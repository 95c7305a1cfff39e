#!/usr/bin/env bash
# Issue 36's case on the checkout's CI spec. The case as filed
# (tests/fixtures/c-direct-run-timestep/case.toml) is the CI spec of its day,
# whose unseen points looked inside every interval of each axis only; since
# issue 33 the spec check refuses it, so CI runs this adaptation instead: the
# checkout's spec/ci.toml with the case's point (0.9 ns, 0.009018 pF) added to
# sky130_fd_sc_hd__clkbuf_4's unseen points. The point's direct-run row has
# the same source edges as in the filed case (a row's times depend on its slew
# and load and the spec's step rule only), whose fourth edge the binary the
# case was filed against read at 31.1716 ns, on ngspice's 3 ps steps, and
# aborted there.
# Expected: the direct runs simulate every point and the run ends with its
# gates' verdict (exit 0 or 3), never a simulator abort (exit 1). Exit 0 only
# when the run exits 0 or 3.
# Usage: run.sh [ECLAT_BINARY] (default target/release/eclat), from the project's root.
set -uo pipefail
bin=${1:-target/release/eclat}
out=$(mktemp -d /tmp/case-direct-run-timestep-ci-XXXXXX)
trap 'rm -rf "$out"' EXIT
awk '
  /^name = "ci"/ { sub(/"ci"/, "\"case-direct-run-timestep\"") }
  /^name = "sky130_fd_sc_hd__clkbuf_4"/ { cell = 1 }
  cell && /^unseen = \[/ { sub(/^unseen = \[/, "unseen = [[0.9, 0.009018], "); cell = 0; done = 1 }
  { print }
  END { if (!done) exit 1 }
' spec/ci.toml > "$out/case.toml" || { echo "case: no unseen list of clkbuf_4 in spec/ci.toml"; exit 1; }
grep -n '^unseen = \[\[0.9, 0.009018\]' "$out/case.toml" || { echo "case: point not added"; exit 1; }
"$bin" run --spec "$out/case.toml" --cells sky130_fd_sc_hd__clkbuf_4 --kinds extracted \
  --no-path --no-step-check --no-comparisons --out "$out/run" > "$out/log" 2>&1
rc=$?
tail -5 "$out/log"
echo "exit $rc"
if [ "$rc" -eq 0 ] || [ "$rc" -eq 3 ]; then exit 0; fi
exit 1
