from andros import AndrosError


def build(netlist, gds_path, script_path, cell="squarer"):
    raise AndrosError(f"the squarer layout is not drawn yet ({netlist})")
