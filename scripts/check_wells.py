#!/usr/bin/env python3
"""Trace the isolbox wells of the drawn array to their labelled nets.

Magic and netgen do not compare the isolbox, so this check stands in: every
NWell and buried n-layer region must reach the VIN label through its taps and
metal, and every isolated p-well must reach VOUT.
"""

import argparse
import sys

import klayout.db as db

CUTS = [(6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
LABEL_PURPOSES = (0, 2, 25)


def trace(path, top):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(top) if top else layout.top_cell()
    if cell is None:
        raise SystemExit(f"check_wells: {path} has no cell {top}")
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def region(number, datatype=0):
        return tracer.make_layer(layout.layer(number, datatype), f"layer{number}_{datatype}")

    active, poly, psd = region(1), region(5), region(14)
    nwell_drawn, buried = region(31), region(32)
    nwell = nwell_drawn + buried
    pwell = buried - nwell_drawn
    diffusion = active - poly
    ntap = (diffusion & nwell_drawn) - psd
    ptap = diffusion & psd & pwell

    for name, layer in {"nwell": nwell, "pwell": pwell, "ntap": ntap, "ptap": ptap}.items():
        tracer.register(layer, name)
    tracer.connect(nwell)
    tracer.connect(pwell)
    tracer.connect(nwell, ntap)
    tracer.connect(pwell, ptap)
    metals = []
    for index, (metal, cut) in enumerate(zip(METALS, CUTS)):
        wire, via = region(*metal), region(*cut)
        for lower in ([ntap, ptap, poly] if index == 0 else [metals[-1]]):
            tracer.connect(via, lower)
        tracer.connect(via, wire)
        tracer.connect(wire)
        metals.append(wire)
    tracer.extract_netlist()
    return layout, tracer, nwell, pwell, metals


def labelled_nets(layout, cell, tracer, metals):
    found = {}
    for metal, wire in zip(METALS, metals):
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(metal[0], purpose)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    net = tracer.probe_net(wire, shape.text.trans.disp)
                    if net:
                        found.setdefault(net.cluster_id, set()).add(shape.text.string)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", default="sc_array")
    args = parser.parse_args(argv)
    layout, tracer, nwell, pwell, metals = trace(args.gds, args.top)
    names = labelled_nets(layout, layout.cell(args.top), tracer, metals)

    failures, counts = [], {}
    for kind, layer, wanted in (("n-side", nwell, "VIN"), ("p-well", pwell, "VOUT")):
        regions = list(layer.each_merged())
        counts[kind] = len(regions)
        for polygon in regions:
            point = polygon.bbox().center()
            inside = polygon.to_simple_polygon().inside(point)
            probe = point if inside else polygon.to_simple_polygon().point(0)
            net = tracer.probe_net(layer, probe)
            labels = names.get(net.cluster_id, set()) if net else set()
            if labels != {wanted}:
                where = polygon.bbox().to_dtype(layout.dbu).center()
                failures.append(f"{kind} at ({where.x:g}, {where.y:g}) is on {' '.join(sorted(labels)) or 'no labelled net'}, not {wanted}")
    if not counts["n-side"] or not counts["p-well"]:
        failures.append(f"found {counts['n-side']} n-side and {counts['p-well']} p-well regions; expected both")
    for line in failures[:20]:
        print(f"FAIL {line}")
    print(f"wells: {counts['n-side']} n-side regions (VIN) and {counts['p-well']} isolated p-wells (VOUT) traced, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
