from andros import AndrosError


def build(netlist, gds_path, script_path, cell="detector"):
    raise AndrosError(f"the detector layout is not drawn yet ({netlist})")
