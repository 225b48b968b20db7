"""Budrift use case 3 (issue 8): the two phase detectors as netlists of our cells.

Each netlist is (top, pins, [(instance, cell, {cell pin: net})]) in row order
(left to right); usecases/pd/assemble.py places the instances abutted in that
order and routes every net with two or more connections.

si_bbpd SI bang-bang detector slice (a library cell, issue 14: CDL written as source usecases/pd/si_bbpd.cdl).  si_vi(A) -> S, si_vi(B) -> R: the V-I
        translators invert, so with both clocks low S = R = I_H (the latch's
        forbidden state: Q = QB = I_H, UP = DN = 0).  The first rising clock
        releases its input first and decides the latch: A first -> qbi = 1,
        Q = I_L, QB = I_H; the I-V translators invert, so UP = iv(Q) = 1,
        DN = iv(QB) = 0.  B first -> DN = 1.  The outputs are valid while both
        clocks are high and return to UP = DN = 0 when they fall.
        si_bias supplies VBP (reference current drawn out of VBP, pin VBP).

pfd     static-CMOS PFD from nand2_x1 and inv_x1 row cells.  Per clock X (A -> UP,
        B -> DN) the classic 6-NAND edge-triggered D flip-flop with active-low
        clear CN, D tied high (so its D input gate reduces to a NAND2):
            g4 = NAND(g3, CN)        g1 = NAND(g4, g2)
            g2 = NAND3(g1, X, CN)    g3 = NAND3(g2, X, g4)
            Q  = NAND(g2, QN)        QN = NAND3(Q, g3, CN)
        Our tool proves nand3_x1 unsatisfiable on the template (three series
        NMOS + three gate pins do not fit the Metal1 resources), so every
        NAND3(a, b, c) is NAND2(NOT(NAND2(a, b)), c), with the late/critical
        input (CN, g4, Q) on the direct NAND2 input.  Reset: CN = NAND(uq, dq) of the
        flip-flops' own Q; the outputs are UP = NOT(uqn), DN = NOT(dqn), so the load on
        UP/DN does not slow the reset loop (with Q itself as the output, 0.3 pF on DN
        made the reset a runt that left DN set: char/cmos's delay bench at tt).  Two
        inverters delay CN: the clear must outlast the four gate delays a flip-flop needs to
        settle cleared, and without them CN rose again after about five (the extraction
        failed the sequence check at ss: UP stayed set).
"""


def si_bbpd():
    inst = [
        ("XVA", "si_vi", dict(IN="A", OUT="S", VBP="VBP", VDD="VDD", VSS="VSS")),
        ("XVB", "si_vi", dict(IN="B", OUT="R", VBP="VBP", VDD="VDD", VSS="VSS")),
        ("XL", "si_latch_rs", dict(S="S", R="R", Q="Q", QB="QB", VBP="VBP", VDD="VDD", VSS="VSS")),
        ("XIU", "si_iv", dict(IN="Q", OUT="UP", VBP="VBP", VDD="VDD", VSS="VSS")),
        ("XID", "si_iv", dict(IN="QB", OUT="DN", VBP="VBP", VDD="VDD", VSS="VSS")),
        ("XB", "si_bias", dict(VBP="VBP", VDD="VDD", VSS="VSS")),
    ]
    return "si_bbpd", ["A", "B", "UP", "DN", "VBP", "VDD", "VSS"], inst


def _nand(name, a, b, y):
    return (name, "nand2_x1", dict(A=a, B=b, Y=y, VDD="VDD", VSS="VSS"))


def _inv(name, a, y):
    return (name, "inv_x1", dict(A=a, Y=y, VDD="VDD", VSS="VSS"))


def _dff(p, clk, q):
    """6-NAND DFF with clear (D = 1), NAND3 split as described above. p: net prefix."""
    n = lambda s: f"{p}{s}"  # noqa: E731
    return [
        _nand(f"X{p}G4", n("g3"), "CN", n("g4")),
        _nand(f"X{p}G1", n("g4"), n("g2"), n("g1")),
        _nand(f"X{p}A2", n("g1"), clk, n("a2")),
        _inv(f"X{p}I2", n("a2"), n("a2b")),
        _nand(f"X{p}G2", n("a2b"), "CN", n("g2")),
        _nand(f"X{p}A3", n("g2"), clk, n("a3")),
        _inv(f"X{p}I3", n("a3"), n("a3b")),
        _nand(f"X{p}G3", n("a3b"), n("g4"), n("g3")),
        _nand(f"X{p}AQ", n("g3"), "CN", n("aq")),
        _inv(f"X{p}IQ", n("aq"), n("aqb")),
        _nand(f"X{p}QN", n("aqb"), n("q"), n("qn")),
        _nand(f"X{p}Q", n("g2"), n("qn"), n("q")),
        _inv(f"X{p}O", n("qn"), q),
    ]


def pfd():
    # the DN flip-flop in reverse order: the row is the UP half, the reset, the UP half's mirror
    # image (A and B paths of equal length: a lopsided row gave a 65 ps offset at tt)
    inst = _dff("u", "A", "UP") + [_nand("XRST", "uq", "dq", "rst"), _inv("XRD1", "rst", "rstb"),
                                  _inv("XRD2", "rstb", "CN")] + _dff("d", "B", "DN")[::-1]
    return "pfd", ["A", "B", "UP", "DN", "VDD", "VSS"], inst


DESIGNS = {"si_bbpd": si_bbpd, "pfd": pfd}
SLICES = {"si_bbpd"}            # SI slices: routed inside the cell height (assemble.slice_main), a LEF block
PIN_DIRS = {"A": "INPUT", "B": "INPUT", "UP": "OUTPUT", "DN": "OUTPUT"}

