MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PRIMITIVES = ("cap_cmim", "rppd", "rhigh", "rsil", "isolbox")


class NetlistError(ValueError):
    pass


def read(paths):
    """Subcircuits of SPICE files: for each, the cell or model name of every
    X instance in it, in order."""
    cells = {}
    for path in paths:
        try:
            text = open(path).read()
        except OSError as error:
            raise NetlistError(f"{path}: {error.strerror}") from None
        current = None
        for line in text.replace("\n+", " ").splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                cells[current] = []
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                names = [word for word in words[1:] if "=" not in word]
                cells[current].append(names[-1].lower())
    return cells


def mos_count(cells, top):
    """MOS devices below one cell, through every level of its hierarchy."""
    counted = {}

    def count(name):
        if name in MOS_MODELS:
            return 1
        if name in PRIMITIVES:
            return 0
        if name not in cells:
            raise NetlistError(f"no subcircuit {name}")
        if name not in counted:
            counted[name] = sum(count(child) for child in cells[name])
        return counted[name]

    return count(top.lower())
