# ------------------------------------------------------------------------------
# div2_1.py
# Toggle divider, static master-slave pair with reset
# ------------------------------------------------------------------------------

from undel.cell import Break, Cell, Device, Diff, Gate, Port
from undel.cells.stages import LOGIC_SUPPLIES


def nfet(name, drain, gate, source, width="wn", fingers=1):
    return Device(name, "nfet", drain, gate, source, "VNB", width, 0.15, fingers)


def pfet(name, drain, gate, source, width="wp", fingers=1):
    return Device(name, "pfet", drain, gate, source, "VPB", width, 0.15, fingers)


def devices() -> list[Device]:
    return [
        # local clocks and the inverted reset
        nfet("MNc0", "ckb", "CLK", "VGND", "wn_ck", 2), pfet("MPc0", "ckb", "CLK", "VPWR", "wp_ck", 2),
        nfet("MNc1", "ck", "ckb", "VGND", "wn_ck", 2),  pfet("MPc1", "ck", "ckb", "VPWR", "wp_ck", 2),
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
        nfet("MNg2", "ng", "s2", "ng2"),              pfet("MPg1", "pg", "s2", "VPWR"),
        nfet("MNo1", "s2", "s1", "VGND"),             pfet("MPo1", "po", "s1", "VPWR"),
        nfet("MNo2", "s2", "rst", "VGND"),            pfet("MPo2", "s2", "rst", "po"),

        # direct clear of the slave: RESET_B pulls s1 high and opens the feedback's pull-down
        nfet("MNg3", "ng2", "RESET_B", "VGND", "wn_clr"), pfet("MPs", "s1", "RESET_B", "VPWR", "wp_clr"),

        # output
        nfet("MNq", "Q", "s1", "VGND", "wn_q"),       pfet("MPq", "Q", "s1", "VPWR", "wp_q"),
    ]


def columns() -> list:
    # The NAND shares m2 with the slave gate, both transmission gates share
    # s1, and each clock inverter has two fingers between its rails. The
    # slave's clear devices close its feedback's diffusion run.
    rail = Diff("VGND", "VPWR")
    return [
        rail, Gate("MNr", "MPr"), Diff("rst", "rst"),
        Break(),
        Diff("VGND", "s2"), Gate("MNo2", "MPo2"), Diff("s2", "po"), Gate("MNo1", "MPo1"), rail,
        Gate("MNq", "MPq"), Diff("Q", "Q"),
        Break(),
        Diff("VGND", "s1"), Gate("MNg3", "MPs"), Diff("ng2", "VPWR"), Gate("MNg2", "MPg1"),
        Gate("MNg1", "MPg2"), Diff("s1", "s1"),
        Break(),
        Diff("VGND", "m2"), Gate("MNa2", "MPa2"), Diff("na", "VPWR"), Gate("MNa1", "MPa1"),
        Diff("m2", "m2"), Gate("MNt2", "MPt2"), Diff("s1", "s1"), Gate("MNt1", "MPt1"),
        Diff("m1", "m1"), Gate("MNf1", "MPf2"), Gate("MNf2", "MPf1"), rail,
        Gate("MNc1", "MPc1"), Diff("ck", "ck"), Gate("MNc1", "MPc1"), rail,
        Gate("MNc0", "MPc0"), Diff("ckb", "ckb"), Gate("MNc0", "MPc0"), rail,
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
                    "wn_q", "wp_q", "wn_clr", "wp_clr"),
    )
