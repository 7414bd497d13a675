from andros import AndrosError


def build(netlist, gds_path, script_path, cell="decap"):
    raise AndrosError(f"the decap layout is not drawn yet ({netlist})")
