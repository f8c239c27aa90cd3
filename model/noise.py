import re

# NOISE SOURCES
# First match wins. A group marked False is left out of the noise figure. Devices of a leaf that is simulated
# from its extraction lose their schematic names and fall into the leaf's own group.
AT_DP = [
    ("source", r"^r(sp|sn)$", True),
    ("input pair", r"\.xdut\.xcg\.xin[pn]\.", True),
    ("sinks", r"\.xdut\.xcg\.xsink[pn]\.", True),
    ("input stage, other", r"\.xdut\.xcg\.", True),
    ("bleed sources", r"\.xdut\.xinj\.xbleed[pn]\.", True),
    ("injector", r"\.xdut\.xinj\.", True),
    ("DC block", r"\.xdut\.xdcblock\.", True),
    ("bias", r"\.xdut\.xbias\.", True),
    # the quad at rest, its gates and the IF side are counted at the IF, over the LO cycle
    ("quad at rest", r"\.xdut\.(xquad|xlobias|xload)\.", False),
    ("bench ports", r"^r(lop|lon|ifp|ifn|en)$", False),
]

AT_IF = [
    ("switches", r"\.xq\.", True),
    ("LO port and gate bias", r"\.xlb[pn]\.|^rlo", True),
    ("IF loads", r"\.xload\.", True),
    # the 5 kohm inputs of the baseband filter belong to the next stage
    ("baseband filter input", r"^rif[pn]$", False),
]

BUDGET = ["source", "source at LO harmonics", "input pair", "sinks", "input stage, other", "bleed sources",
          "injector", "DC block", "bias", "switches", "LO port and gate bias", "IF loads", "other"]


def group_of(name, groups):
    for group, pattern, counted in groups:
        if re.search(pattern, name):
            return group, counted
    return "other", True


def grouped(densities, groups):
    """Sum the densities of each noise source by group; the groups left out of the noise figure are dropped."""
    totals = {}
    for name, density in densities.items():
        group, counted = group_of(name, groups)
        if counted:
            totals[group] = totals.get(group, 0) + density
    return totals


def budget_name(group):
    return "noise_" + re.sub(r"[^a-z0-9]+", "_", group.lower()).strip("_") + "_pct"
