#!/usr/bin/env python3
"""Compares the characterized.json of two Eclat run folders, table by table.

usage: compare-characterized.py OLD_RUN NEW_RUN [KIND ...]

For each netlist kind (default: extracted plain), each arc and side state and
each table (cell_rise, cell_fall, rise_transition, fall_transition), prints the
median change NEW - OLD over the grid points (signed, in ps and in % of OLD,
each the median of its own column) and the largest |change| in ps and % with
the point, and for each input pin the change of rise_capacitance and
fall_capacitance in %. A run, arc, side state, point or pin on one side only is
an error (exit 1): the two runs must hold the same grid.
"""
import json
import statistics
import sys

TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]


def load(run, kind):
    with open(f"{run}/{kind}/characterized.json") as f:
        return json.load(f)


def key(r):
    side = ",".join(f"{k}={v}" for k, v in sorted(r["side"].items()))
    a = r["arc"]
    return f'{a["cell"]} {a["related_pin"]}->{a["pin"]} {{{side}}}'


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    old_run, new_run = sys.argv[1], sys.argv[2]
    kinds = sys.argv[3:] or ["extracted", "plain"]
    for kind in kinds:
        old, new = load(old_run, kind), load(new_run, kind)
        o = {key(r): r for r in old["runs"]}
        n = {key(r): r for r in new["runs"]}
        if o.keys() != n.keys():
            sys.exit(f"{kind}: runs differ: {sorted(o.keys() ^ n.keys())}")
        print(f"\n### {kind} netlists\n")
        print("| arc and side state | table | median change | largest change | at (slew ns, load pF) |")
        print("|---|---|---|---|---|")
        for k in o:
            po = {(p["slew"], p["load"]): p for p in o[k]["points"]}
            pn = {(p["slew"], p["load"]): p for p in n[k]["points"]}
            if po.keys() != pn.keys():
                sys.exit(f"{kind} {k}: grid points differ")
            for t in TABLES:
                worst = max(po, key=lambda at: abs(pn[at][t] - po[at][t]))
                d = pn[worst][t] - po[worst][t]
                med_ps = statistics.median((pn[at][t] - po[at][t]) * 1000 for at in po)
                med_pc = statistics.median(100 * (pn[at][t] - po[at][t]) / po[at][t] for at in po)
                print(f"| {k} | {t} | {med_ps:+.2f} ps ({med_pc:+.2f}%) | {d * 1000:+.2f} ps ({100 * d / po[worst][t]:+.2f}%) | ({worst[0]}, {worst[1]}) |")
        co = {(c["cell"], c["pin"]): c for c in old["caps"]}
        cn = {(c["cell"], c["pin"]): c for c in new["caps"]}
        if co.keys() != cn.keys():
            sys.exit(f"{kind}: pins differ")
        print("\n| pin | rise_capacitance | fall_capacitance |")
        print("|---|---|---|")
        for p in co:
            r = 100 * (cn[p]["rise"] - co[p]["rise"]) / co[p]["rise"]
            f = 100 * (cn[p]["fall"] - co[p]["fall"]) / co[p]["fall"]
            print(f"| {p[0]} {p[1]} | {r:+.2f}% | {f:+.2f}% |")


if __name__ == "__main__":
    main()
