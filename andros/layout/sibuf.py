from andros import AndrosError


def build(netlist, gds_path, script_path, cell="sibuf"):
    raise AndrosError(f"the sibuf layout is not drawn yet ({netlist})")
