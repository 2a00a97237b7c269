import argparse
import sys

import klayout.db as db

# Magic's extraction joins every p+ tap to the substrate and so to vss, tied
# by metal or not; this check follows metal alone.
TAP, PPLUS, NPLUS, LICON, CAPM = (65, 44), (94, 20), (93, 44), (66, 44), (89, 44)
STACK = [("li", (67, 20)), ("mcon", (67, 44)), ("met1", (68, 20)), ("via", (68, 44)), ("met2", (69, 20)),
         ("via2", (69, 44)), ("met3", (70, 20)), ("via3", (70, 44)), ("met4", (71, 20)), ("via4", (71, 44)),
         ("met5", (72, 20))]
LABEL = 5


def ties(path):
    """For p+ and n+ taps, the count of taps by the labels that their metal reaches."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def make(pair, name):
        return extractor.make_layer(layout.layer(*pair), name)

    tap = make(TAP, "tap")
    kinds = {"ptap": tap & make(PPLUS, "pplus"), "ntap": tap & make(NPLUS, "nplus")}
    licon = make(LICON, "licon")
    layers = {name: make(pair, name) for name, pair in STACK}
    # a via3 over the MIM's capm joins the top plate, not metal3
    layers["via3"] = layers["via3"] - make(CAPM, "capm")
    for name, region in kinds.items():
        extractor.register(region, name)
    extractor.register(layers["via3"], "via3 off capm")
    for region in [*kinds.values(), licon, *layers.values()]:
        extractor.connect(region)
    for region in kinds.values():
        extractor.connect(region, licon)
    extractor.connect(licon, layers["li"])
    names = [name for name, _ in STACK]
    for lower, via, upper in zip(names[0::2], names[1::2], names[2::2]):
        extractor.connect(layers[lower], layers[via])
        extractor.connect(layers[via], layers[upper])
    for name, (number, _) in STACK[0::2]:
        extractor.connect(layers[name], extractor.make_text_layer(layout.layer(number, LABEL), f"{name} label"))
    extractor.extract_netlist()

    found = {}
    for name, pair in (("ptap", PPLUS), ("ntap", NPLUS)):
        flat = db.Region(top.begin_shapes_rec(layout.layer(*TAP))) & db.Region(top.begin_shapes_rec(layout.layer(*pair)))
        for polygon in flat.merged().each():
            net = next(filter(None, (extractor.probe_net(kinds[name], point) for point in polygon.each_point_hull())), None)
            labels = net.expanded_name() if net is not None and not net.expanded_name().startswith("$") else "-"
            found[(name, labels)] = found.get((name, labels), 0) + 1
    return found


def main():
    parser = argparse.ArgumentParser(description="The labels that each tap of a layout reaches by metal.")
    parser.add_argument("gds")
    arguments = parser.parse_args()
    try:
        found = ties(arguments.gds)
    except RuntimeError as error:
        print(f"ties: {error}", file=sys.stderr)
        return 1
    for (name, labels), count in sorted(found.items()):
        print(name, labels, count)
    return 0


if __name__ == "__main__":
    sys.exit(main())
