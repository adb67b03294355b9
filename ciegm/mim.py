# ==============================================================================
# mim.py    Shielded top-plate capacitance of the drawn MIM units
# ==============================================================================
"""Magic's sky130A extraction puts capm on a plane of its own above every
metal, so it does not shield the met4 top plate from the met3 bottom plate,
and it adds the met4-over-met3 area capacitance under every top plate. capm
lies between the two on the top plate's own net, so that term is already
inside the MIM device, and counting it again raises C by about 4 %. The
functions here take it back out of an extracted intcap, for the checks that
stand in for the rows that the double count moves."""

import argparse
import re
import sys

# Area coefficient of met4 over met3 (defaultoverlap allm4 metal4 allm3
# metal3) in the extraction section of the kit's Magic technology file.
METAL4_OVER_METAL3 = 84.03e-18   # F/um2

CAPM   = (89, 44)
METAL4 = (71, 20)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MimError(Exception):
    pass


def shielded_area(gds):
    """Area in um2 of met4 over capm in a drawn cell."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise MimError(f"{gds}: {error}") from None
    top = layout.top_cell()
    if top is None:
        raise MimError(f"{gds}: no cell")
    plate = db.Region(top.begin_shapes_rec(layout.layer(*METAL4)))
    capm = db.Region(top.begin_shapes_rec(layout.layer(*CAPM)))
    area = (plate.merged() & capm.merged()).area() * layout.dbu ** 2
    if area <= 0:
        raise MimError(f"{gds}: no met4 over capm")
    return area


def farads(text):
    match = re.fullmatch(rf"({NUMBER})([fpnum]?)(?:[fF])?", text.strip())
    if not match:
        raise MimError(f"{text!r} is not a capacitance")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def plate_capacitors(netlist, cell="intcap", plate="plate", ground="vss"):
    """Lines of the netlist and the indices of its capacitors between plate
    and ground inside the one subcircuit cell: none in a schematic intcap,
    one in an extracted one."""
    lines = netlist.splitlines()
    start = [k for k, line in enumerate(lines)
             if re.match(rf"\.subckt\s+{cell}\b", line, re.IGNORECASE)]
    if len(start) != 1:
        raise MimError(f"{len(start)} subcircuits named {cell}, expected one")
    end = next((k for k in range(start[0], len(lines))
                if re.match(r"\.ends\b", lines[k], re.IGNORECASE)), None)
    if end is None:
        raise MimError(f"subcircuit {cell} has no .ends")

    found = []
    for k in range(start[0] + 1, end):
        fields = lines[k].split()
        if fields and fields[0][0] in "cC" and len(fields) >= 4 \
                and {fields[1], fields[2]} == {plate, ground}:
            found.append(k)
    return lines, found


def shielded(netlist, area, cell="intcap", plate="plate", ground="vss"):
    """The netlist with area * METAL4_OVER_METAL3 taken from the one
    capacitor between plate and ground inside the subcircuit cell."""
    lines, found = plate_capacitors(netlist, cell, plate, ground)
    if len(found) != 1:
        raise MimError(f"{len(found)} capacitors between {plate} and {ground} in {cell}, "
                       f"expected one")

    fields = lines[found[0]].split()
    value = farads(fields[3])
    removed = area * METAL4_OVER_METAL3
    if removed > value:
        raise MimError(f"{cell}: {plate} to {ground} is {value:.4g} F, less than the "
                       f"{removed:.4g} F counted twice")
    fields[3] = f"{value - removed:.6g}"
    lines[found[0]] = " ".join(fields)
    return "\n".join(lines) + "\n", removed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ciegm.mim")
    parser.add_argument("gds", help="the drawn intcap")
    parser.add_argument("netlist", help="extracted netlist holding intcap")
    parser.add_argument("output", help="netlist written with the term taken out")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as stream:
            text = stream.read()
        corrected, removed = shielded(text, shielded_area(args.gds))
    except (OSError, MimError) as error:
        print(f"mim: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as stream:
        stream.write(corrected)
    print(f"mim_removed_ff = {removed * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
