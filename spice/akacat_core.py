#!/usr/bin/env python3
"""Types out akacat_core.spice: python3 spice/akacat_core.py > spice/akacat_core.spice"""

COMPARATORS = range(1, 16)


def wrap(tokens, width=100):
    lines, line = [], ""
    for token in tokens:
        if line and len(line) + len(token) + 1 > width:
            lines.append(line)
            line = "+ " + token
        else:
            line = f"{line} {token}" if line else token
    lines.append(line)
    return lines


def line_from_middle(net, root, ohms):
    rows = [f"rw_{net}8 {root} {net}_8 {ohms}"]
    rows += [f"rw_{net}{k} {net}_{k + 1} {net}_{k} {ohms}" for k in range(7, 0, -1)]
    rows += [f"rw_{net}{k} {net}_{k - 1} {net}_{k} {ohms}" for k in range(9, 16)]
    return rows


def main():
    ports = ["vin", "vrefp", "vrefn", "clk", "clk_cmp", "cal"]
    ports += [f"en_in{i}" for i in range(45)] + [f"en_ref{i}" for i in range(45)]
    ports += [f"thermo{i}" for i in range(15)] + ["vdd", "vss"]

    out = ["* akacat_core: ladder, fifteen comparators and the clock driver, with estimated wire loads",
           "* typed out by spice/akacat_core.py", ""]
    out += wrap([".subckt", "akacat_core"] + ports)
    out += ["xladder vrefp vrefn " + " ".join(f"t{k}" for k in COMPARATORS) + " vss ladder",
            "xclock clk clk_cmp_root vdd vss clock_driver", ""]
    for k in COMPARATORS:
        b = 3 * (k - 1)
        out.append(f"xcmp{k} vin_{k} tap_{k} clk_{k} cal en_in{b} en_in{b + 1} en_in{b + 2} "
                   f"en_ref{b} en_ref{b + 1} en_ref{b + 2} thermo{k - 1} vdd vss comparator")

    out += ["", "* vin line, 30 um a comparator at 0.1 ohm and 0.1 fF per um, fed at its middle"]
    out += line_from_middle("vin", "vin", 3)
    out += [f"cw_vin{k} vin_{k} vss 3f" for k in COMPARATORS]

    out += ["", "* clock line to the comparators and out to the logic, 0.3 pF in all"]
    out += line_from_middle("clk", "clk_cmp_root", 2)
    out += [f"cw_clk{k} clk_{k} vss 15f" for k in COMPARATORS]
    out += ["rw_clk_out clk_cmp_root clk_cmp 20", "cw_clk_out clk_cmp vss 75f"]

    out += ["", "* taps to the comparators"]
    out += [f"rw_tap{k} t{k} tap_{k} 5" for k in COMPARATORS]
    out += [f"cw_tap{k} tap_{k} vss 5f" for k in COMPARATORS]

    out += ["", "* thermometer wires to the logic"]
    out += [f"cw_thermo{k - 1} thermo{k - 1} vss 10f" for k in COMPARATORS]
    out.append(".ends")
    print("\n".join(out))


if __name__ == "__main__":
    main()
