"""The kit's GDS layer numbers that the geometry gates read: the one place for them.

Values are the kit's layer properties (IHP SG13G2 KLayout technology, layer
property names such as "Activ.drawing" -> 1/0). The case `spacing_layers_match_kit`
compares this table with the kit's layer properties file.
"""

# name used in the gates -> (kit layer-property name, GDS layer, GDS datatype)
LAYERS = {
    "activ":       ("Activ.drawing",       1, 0),
    "gatpoly":     ("GatPoly.drawing",     5, 0),
    "cont":        ("Cont.drawing",        6, 0),
    "metal1":      ("Metal1.drawing",      8, 0),
    "metal1_pin":  ("Metal1.pin",          8, 2),
    "metal1_text": ("Metal1.text",         8, 25),
    "via1":        ("Via1.drawing",       19, 0),
    "metal2":      ("Metal2.drawing",     10, 0),
    "metal2_pin":  ("Metal2.pin",         10, 2),
    "metal2_text": ("Metal2.text",        10, 25),
    "via2":        ("Via2.drawing",       29, 0),
    "metal3":      ("Metal3.drawing",     30, 0),
    "outline":     ("prBoundary.boundary", 189, 4),
}

# Layers whose texts name the net of the metal under them (Magic writes port
# and plain labels on *.text, the kit's cells too; *.pin may carry texts as well).
TEXT_LAYERS = {
    "metal1": ("metal1_text", "metal1_pin"),
    "metal2": ("metal2_text", "metal2_pin"),
}

# Pin shapes: a text on a *.text layer that lies on a *.pin shape of the same
# metal names a pin of the cell.
PIN_LAYERS = {"metal1": ("metal1_text", "metal1_pin"), "metal2": ("metal2_text", "metal2_pin")}

# LEF layer name (kit tech LEF) -> the gates' name of the GDS drawing layer.
LEF_LAYERS = {"GatPoly": "gatpoly", "Metal1": "metal1", "Via1": "via1", "Metal2": "metal2"}

# The layers the no-kit-cell XOR compares.
XOR_LAYERS = ("activ", "gatpoly", "metal1")


def gds(name):
    """(layer, datatype) of NAME."""
    _, layer, datatype = LAYERS[name]
    return layer, datatype


def compare_with_layer_properties(lyp_path):
    """Differences between LAYERS and the kit's KLayout layer properties file."""
    import xml.etree.ElementTree as ET
    kit = {}
    for props in ET.parse(lyp_path).getroot().iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if name and source:
            kit[name.strip()] = source.strip().split("@")[0]
    problems = []
    for key, (kit_name, layer, datatype) in sorted(LAYERS.items()):
        want = "%d/%d" % (layer, datatype)
        if kit_name not in kit:
            problems.append("%s: no layer %s in %s" % (key, kit_name, lyp_path))
        elif kit[kit_name] != want:
            problems.append("%s: %s is %s in the kit, %s here" % (key, kit_name, kit[kit_name], want))
    return problems


if __name__ == "__main__":
    # python layers.py LYP: exit 0 only if every layer here matches the kit's file.
    import sys
    found = compare_with_layer_properties(sys.argv[1])
    for line in found:
        print(line)
    print("layers: %d of %d differ from %s" % (len(found), len(LAYERS), sys.argv[1]))
    sys.exit(1 if found else 0)
