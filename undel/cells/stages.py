# ------------------------------------------------------------------------------
# stages.py
# Inverter stages laid as finger columns
# ------------------------------------------------------------------------------

from undel.cell import Break, Cell, Device, Diff, Gate, Port

LOGIC_SUPPLIES = [
    Port("VGND", "inout", "ground"),
    Port("VNB",  "inout", "ground"),
    Port("VPB",  "inout", "power"),
    Port("VPWR", "inout", "power"),
]


def inverter(tag, input_net, output_net, fingers, wn, wp, length=0.15, pfet="pfet", strap=False,
             output_first=False):
    """Devices and columns of one inverter stage, rail-side sources first unless output_first."""
    nfet = Device(f"MN{tag}", "nfet", output_net, input_net, "VGND", "VNB", wn, length, fingers)
    pfet = Device(f"MP{tag}", pfet, output_net, input_net, "VPWR", "VPB", wp, length, fingers)

    rail = Diff("VGND", "VPWR", strap)
    out = Diff(output_net, output_net)
    gate = Gate(nfet.name, pfet.name)
    first, second = (out, rail) if output_first else (rail, out)
    columns = [first]
    for finger in range(fingers):
        columns += [gate, second if finger % 2 == 0 else first]
    return [nfet, pfet], columns


def stacked_inverter(tag, input_net, output_net, depth, wn, wp, length, pfet="pfet_hvt"):
    """One finger of series-stacked devices in each row, rail first."""
    devices = []
    gates = []
    for row, kind, rail, body, width in (("N", "nfet", "VGND", "VNB", wn), ("P", pfet, "VPWR", "VPB", wp)):
        source = rail
        for index in range(depth):
            drain = output_net if index == depth - 1 else f"{row.lower()}{tag}_{index + 1}"
            devices.append(Device(f"M{row}{tag}_{index}", kind, drain, input_net, source, body,
                                  width, length))
            source = drain
    for index in range(depth):
        gates.append(Gate(f"MN{tag}_{index}", f"MP{tag}_{index}"))
    columns = [Diff("VGND", "VPWR")] + gates + [Diff(output_net, output_net)]
    return devices, columns


# OpenROAD's hold repair takes only buffers whose footprint contains DEL,
# DLY or dlygate, so both delay cells carry DLY
DELAY_FOOTPRINT = "DLY"


def delay_chain(name, depth, settle_ns):
    """Input inverter, two stacked long-channel stages, output inverter."""
    # The input stage puts its rail column inside, where pin A's pad can
    # reach an li1 track that the edge band leaves free
    first, first_columns = inverter("0", "A", "a_b", 1, "wn_in", "wp_in", output_first=True)
    one, one_columns = stacked_inverter("1", "a_b", "mid", depth, "wn_d1", "wp_d1", "l_d")
    two, two_columns = stacked_inverter("2", "mid", "x_b", depth, "wn_d2", "wp_d2", "l_d")
    last, last_columns = inverter("3", "x_b", "X", 1, "wn_out", "wp_out", output_first=True)
    return Cell(
        name=name,
        ports=[Port("A", "input"), Port("X", "output")] + LOGIC_SUPPLIES,
        devices=first + one + two + last,
        columns=(first_columns + [Break()] + one_columns + [Break()] + two_columns
                 + [Break()] + last_columns),
        function={"X": "A"},
        size_names=("wn_in", "wp_in", "wn_d1", "wp_d1", "wn_d2", "wp_d2", "l_d", "wn_out", "wp_out"),
        settle_ns=settle_ns,
        footprint=DELAY_FOOTPRINT,
    )
