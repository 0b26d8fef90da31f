# ------------------------------------------------------------------------------
# stages.py
# Inverter stages laid as finger columns
# ------------------------------------------------------------------------------

from undel.cell import Device, Diff, Gate, Port

LOGIC_SUPPLIES = [
    Port("VGND", "inout", "ground"),
    Port("VNB",  "inout", "ground"),
    Port("VPB",  "inout", "power"),
    Port("VPWR", "inout", "power"),
]


def inverter(tag, input_net, output_net, fingers, wn, wp, length=0.15, pfet="pfet"):
    """Devices and columns of one inverter stage with rail-side sources first."""
    nfet = Device(f"MN{tag}", "nfet", output_net, input_net, "VGND", "VNB", wn, length, fingers)
    pfet = Device(f"MP{tag}", pfet, output_net, input_net, "VPWR", "VPB", wp, length, fingers)

    rail = Diff("VGND", "VPWR")
    out = Diff(output_net, output_net)
    gate = Gate(nfet.name, pfet.name)
    columns = [rail]
    for finger in range(fingers):
        columns += [gate, out if finger % 2 == 0 else rail]
    return [nfet, pfet], columns
