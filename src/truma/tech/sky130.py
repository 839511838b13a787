from dataclasses import dataclass

name = "sky130A"
grid = 5
dbu_um = 0.001

layers = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}

labels = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
}

pins = {
    "li1": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
}

routing = ("li1", "met1", "met2", "met3")

# the kit's OpenRCX rules count their metals from li1 up
rcx_metals = {"li1": 1, "met1": 2, "met2": 3, "met3": 4, "met4": 5, "met5": 6}


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str
    least_l: int
    least_w: int
    threshold_layer: str | None


devices = {
    "nfet_01v8": Device("nfet_01v8", "sky130_fd_pr__nfet_01v8", "n", 150, 420, None),
    "pfet_01v8": Device("pfet_01v8", "sky130_fd_pr__pfet_01v8", "p", 150, 420, None),
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt", "n", 150, 420, "lvtn"),
    # poly.1b
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "p", 350, 420, "lvtn"),
}

# rule values in nm, named by the kit's periphery rules
rules = {
    "difftap.1": 150,
    "difftap.2": 420,
    "difftap.3": 270,
    "difftap.8": 180,
    "difftap.10": 180,
    "difftap.11": 130,
    "nwell.1": 840,
    "nwell.2a": 1270,
    "nwell.5": 400,
    "nwell.6": 1030,
    "poly.1a": 150,
    "poly.2": 210,
    "poly.4": 75,
    "poly.5": 55,
    "poly.7": 250,
    "poly.8": 130,
    "licon.1": 170,
    "licon.2": 170,
    "licon.5a": 40,
    "licon.5c": 60,
    "licon.7": 120,
    "licon.8": 50,
    "licon.8a": 80,
    "licon.9": 235,
    "licon.11": 55,
    "licon.14": 190,
    "npc.1": 270,
    "npc.5": 100,
    "li.1": 170,
    "li.3": 170,
    "li.5": 80,
    "ct.1": 170,
    "ct.2": 190,
    "m1.1": 140,
    "m1.2": 140,
    # metal1 wider than m1.3b.width keeps m1.3b to other metal1
    "m1.3b": 280,
    "m1.3b.width": 3000,
    "m1.4": 30,
    "m1.5": 60,
    # least area of a hole, in nm2
    "m1.7": 140000,
    "via.1a": 150,
    "via.4a": 55,
    "via.5a": 85,
    "m2.2": 140,
    "via2.1a": 200,
    "via2.4": 40,
    "via2.5": 85,
    "m3.1": 300,
    "m3.2": 300,
    "m3.4": 65,
    "nsd.5a": 125,
    "psd.5a": 125,
    "nsd.1": 380,
    "psd.1": 380,
    "lvtn.4b": 180,
    "lvtn.1a": 380,
}
