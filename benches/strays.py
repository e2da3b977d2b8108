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
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "lib"))
import netlist  # noqa: E402


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("strays: $SIGNOFF_NETLIST is not set (run through signoff)", file=sys.stderr)
        return 1
    devices = netlist.flatten(netlist.read_subckts(path), "ctia")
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
