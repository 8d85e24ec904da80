# Shared by the deliberate test-fault scripts of this folder (spacing, short, open, mim,
# missized): their arguments, their error line, reading the one top cell of the input copy
# and writing the damaged copy. It damages nothing itself.
import sys
import pya


def fail(msg):
    print("error " + msg)
    sys.exit(1)


def paths(g):
    """The -rd in=... and -rd out=... arguments of the calling script (its globals G)."""
    try:
        return g["in"], g["out"]
    except KeyError:
        fail("needs -rd in=... -rd out=...")


def read_top(src, technology=None):
    """Read SRC; return (layout, its one top cell)."""
    ly = pya.Layout()
    ly.read(src)
    if technology:
        ly.technology_name = technology
    tops = ly.top_cells()
    if len(tops) != 1:
        fail("expected one top cell, found %d" % len(tops))
    return ly, tops[0]


def write(ly, dst):
    opt = pya.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(dst, opt)
