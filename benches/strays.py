#!/usr/bin/env python3
"""strays: the extracted wiring capacitance of the drawn CTIA core that the
architecture budgets (section Layout; design review LR-1), read from the ctia cell in
$SIGNOFF_NETLIST.

  stray_c1_ff          in the 10 nA range, everything between the summing side (SUM and
                       C1's top plate T1) and the nets at CTIA_OUT then (CTIA_OUT, and
                       T10 through its shunt switch); it adds to C1. Magic's plate-to-
                       plate fringe of the C1 unit itself (alike in every unit) is in it.
  rst_imbalance_ff     |C(rst, SUM and T1) - C(rst_b, SUM and T1)|: the reset edge's
                       charge into the summing side that the two gates do not cancel.

Fails when a net of these sums is not in the extracted cell, or no extracted capacitor
touches it: a lost label leaves the net named by coordinates, and its sums at zero.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import netlist  # noqa: E402

NETS = ("sum", "t1", "t10", "ctia_out", "rst", "rst_b")


def missing(devices, names):
    """The nets of names that no device of the cell touches, and those that no
    capacitor (C element) touches."""
    touched = {n for _path, _model, terms, _params in devices for n in terms}
    wired = {n for _path, model, terms, _params in devices if model == "c" for n in terms[:2]}
    return ([n for n in names if n not in touched],
            [n for n in names if n in touched and n not in wired])


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("strays: $SIGNOFF_NETLIST is not set (run through signoff)", file=sys.stderr)
        return 1
    try:
        devices = netlist.flatten(netlist.read_subckts(path), "ctia")
    except netlist.NetlistError as exc:
        print(f"strays: {path}: {exc}", file=sys.stderr)
        return 1
    absent, bare = missing(devices, NETS)
    for net in absent:
        print(f"strays: net {net} is not in the extracted ctia cell of {path} "
              "(a lost label?)", file=sys.stderr)
    for net in bare:
        print(f"strays: no extracted capacitor touches net {net} in {path}", file=sys.stderr)
    if absent or bare:
        return 1
    summing = {"sum", "t1"}
    stray = netlist.capacitance(devices, summing, {"ctia_out", "t10"})
    rst = netlist.capacitance(devices, {"rst"}, summing)
    rst_b = netlist.capacitance(devices, {"rst_b"}, summing)
    print(f"stray_c1_ff = {stray * 1e15:.4g}")
    print(f"rst_sum_ff = {rst * 1e15:.4g}")
    print(f"rst_b_sum_ff = {rst_b * 1e15:.4g}")
    print(f"rst_imbalance_ff = {abs(rst - rst_b) * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
