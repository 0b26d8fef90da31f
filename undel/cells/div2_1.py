# ------------------------------------------------------------------------------
# div2_1.py
# Toggle divider, static master-slave pair with reset
# ------------------------------------------------------------------------------

from undel.cell import Break, Cell, Device, Diff, Gate, Port
from undel.cells.stages import LOGIC_SUPPLIES


def nfet(name, drain, gate, source, width="wn"):
    return Device(name, "nfet", drain, gate, source, "VNB", width, 0.15)


def pfet(name, drain, gate, source, width="wp"):
    return Device(name, "pfet", drain, gate, source, "VPB", width, 0.15)


def devices() -> list[Device]:
    return [
        # local clocks and the inverted reset
        nfet("MNc0", "ckb", "CLK", "VGND", "wn_ck"),  pfet("MPc0", "ckb", "CLK", "VPWR", "wp_ck"),
        nfet("MNc1", "ck", "ckb", "VGND", "wn_ck"),   pfet("MPc1", "ck", "ckb", "VPWR", "wp_ck"),
        nfet("MNr", "rst", "RESET_B", "VGND"),        pfet("MPr", "rst", "RESET_B", "VPWR"),

        # master: open while CLK is low, NAND with RESET_B, feedback while CLK is high
        nfet("MNt1", "m1", "ckb", "s1", "wn_tm"),     pfet("MPt1", "m1", "ck", "s1", "wp_tm"),
        nfet("MNf1", "m1", "ck", "nf"),               pfet("MPf2", "m1", "ckb", "pf"),
        nfet("MNf2", "nf", "m2", "VGND"),             pfet("MPf1", "pf", "m2", "VPWR"),
        nfet("MNa2", "na", "RESET_B", "VGND", "wn_nand"), pfet("MPa2", "m2", "RESET_B", "VPWR", "wp_nand"),
        nfet("MNa1", "m2", "m1", "na", "wn_nand"),    pfet("MPa1", "m2", "m1", "VPWR", "wp_nand"),

        # slave: open while CLK is high, NOR with the inverted reset, feedback while CLK is low
        nfet("MNt2", "s1", "ck", "m2", "wn_tg"),      pfet("MPt2", "s1", "ckb", "m2", "wp_tg"),
        nfet("MNg1", "s1", "ckb", "ng"),              pfet("MPg2", "s1", "ck", "pg"),
        nfet("MNg2", "ng", "s2", "VGND"),             pfet("MPg1", "pg", "s2", "VPWR"),
        nfet("MNo1", "s2", "s1", "VGND"),             pfet("MPo1", "po", "s1", "VPWR"),
        nfet("MNo2", "s2", "rst", "VGND"),            pfet("MPo2", "s2", "rst", "po"),

        # output
        nfet("MNq", "Q", "s1", "VGND", "wn_q"),       pfet("MPq", "Q", "s1", "VPWR", "wp_q"),
    ]


def columns() -> list:
    # The reset inverter shares the rail and the RESET_B poly line of the
    # master's NAND, so RESET_B has one contact in the cell
    rail = Diff("VGND", "VPWR")
    return [
        rail, Gate("MNc0", "MPc0"), Diff("ckb", "ckb"),
        Break(),
        Diff("Q", "Q"), Gate("MNq", "MPq"), rail,
        Gate("MNo1", "MPo1"), Diff("s2", "po"), Gate("MNo2", "MPo2"), Diff("VGND", "s2"),
        Break(),
        rail, Gate("MNg2", "MPg1"), Gate("MNg1", "MPg2"), Diff("s1", "s1"), Gate("MNt2", "MPt2"),
        Diff("m2", "m2"),
        Break(),
        Diff("ck", "ck"), Gate("MNc1", "MPc1"), rail,
        Break(),
        Diff("s1", "s1"), Gate("MNt1", "MPt1"), Diff("m1", "m1"), Gate("MNf1", "MPf2"),
        Gate("MNf2", "MPf1"), rail,
        Break(),
        Diff("rst", "rst"), Gate("MNr", "MPr"), rail, Gate("MNa2", "MPa2"), Diff("na", "m2"),
        Gate("MNa1", "MPa1"), Diff("m2", "VPWR"),
    ]


def build() -> Cell:
    return Cell(
        name="undel__div2_1",
        ports=[Port("CLK", "input"), Port("RESET_B", "input"), Port("Q", "output")] + LOGIC_SUPPLIES,
        devices=devices(),
        columns=columns(),
        function={"Q": "IQ"},
        flop={"clocked_on": "CLK", "next_state": "IQN", "clear": "!RESET_B"},
        size_names=("wn", "wp", "wn_ck", "wp_ck", "wn_tm", "wp_tm", "wn_tg", "wp_tg", "wn_nand", "wp_nand",
                    "wn_q", "wp_q"),
    )
