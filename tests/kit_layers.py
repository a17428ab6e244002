# Shared by the checks in tests/ that read layouts: the kit's layer
# numbers by the kit's names ("Metal1.drawing" -> (8, 0)), read from its
# KLayout layer properties file (libs.tech/klayout/tech/sg13g2.lyp), and
# how a check exits (0 met, 1 not met, 2 could not run).
import sys
import xml.etree.ElementTree as ET

# the conductors from the first metal up, each via between its two metals
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def read(lyp):
    """{name: (layer, datatype)} of every layer the file names."""
    try:
        root = ET.parse(lyp).getroot()
    except OSError as e:
        sys.stderr.write("nokit: %s: cannot read the kit's layer properties: %s\n" % (lyp, e.strerror))
        sys.exit(2)
    except ET.ParseError as e:
        sys.stderr.write("%s: not the kit's layer properties: %s\n" % (lyp, e))
        sys.exit(2)
    layers = {}
    for p in root.iter("properties"):
        name, src = p.findtext("name"), p.findtext("source")
        if name and src and "/" in src:
            layer, dt = src.split("@")[0].split("/")
            layers[name] = (int(layer), int(dt))
    return layers


def need(layers, lyp, *names):
    """The numbers of NAMES, or exit 2 naming the file and the first missing."""
    for n in names:
        if n not in layers:
            sys.stderr.write("%s: no layer %s\n" % (lyp, n))
            sys.exit(2)
    return [layers[n] for n in names]


def stop(check, msg):
    """CHECK could not run: say why and exit 2."""
    sys.stderr.write("%s: %s\n" % (check, msg))
    sys.exit(2)


def run(main, check):
    """Exit with MAIN's status; a crash is "could not run", never "not met"."""
    try:
        rc = main()
    except Exception as e:
        stop(check, "crashed: %r" % e)
    sys.exit(rc)
