import math

GRID = 0.005  # um

# fingers of each device in the cells, each finger an instance of its own
FINGERS = {"M1": 2, "M2": 2, "M3": 2, "M4": 2, "M5": 2, "M6": 8, "M7": 4, "MB": 1}

# the nulling resistor is one res_high_po strip at a width that the kit characterises (um)
RZ_WIDTH = 1.41


def snap(value):
    """Nearest point of the 5 nm grid, in um."""
    return round(round(value / GRID) * GRID, 3)


def drawn(sizes, extras):
    """sizes in SI units as the sizer writes them; extras as in build/tables/extras.json."""
    micron = {name: value * 1e6 for name, value in sizes.items() if name[0] in "WL"}
    source = {"M1": "1", "M2": "1", "M3": "3", "M4": "3", "M5": "5", "M6": "6", "M7": "7", "MB": "B"}
    devices = {}
    for name, suffix in source.items():
        fingers = FINGERS[name]
        devices[name] = (fingers, snap(micron["W" + suffix] / fingers), snap(micron["L" + suffix]))

    # Rz = (sheet * l + head) / (w - shrink), solved for l
    resistor = extras["res_high_po"]
    length = (sizes["Rz"] * (RZ_WIDTH - resistor["shrink"]) - resistor["head"]) / resistor["sheet"]
    devices["RZ"] = (1, RZ_WIDTH, snap(length))

    # Cc = area * s^2 + perimeter * 4 s for a square MIM plate of side s, in fF and um
    capacitor = extras["cap_mim_m3_1"]
    target = sizes["Cc"] * 1e15
    a, b = capacitor["area"], 4 * capacitor["perimeter"]
    side = (-b + math.sqrt(b * b + 4 * a * target)) / (2 * a)
    devices["CC"] = (1, snap(side), snap(side))
    return devices
