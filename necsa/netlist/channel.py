"""Channel generator (v3): CSA (NMOS input, regulated split-leg cascode) with a
leakage-adaptive continuous reset and pole-zero cancellation, CR-RC shaper (a
two-stage amplifier), and the mirrors that bias them from one pin current.

Signal path (negative detector charge, electron-collecting anode):
  CSA     in --M1 (NMOS CS)--a1--M3 (NMOS cascode)--csa; high-current leg R2 (rppd)
          into a1, low-current output leg M4 (PMOS) into csa; C_f from csa to in;
          MBST (load RBL) holds a1 at M1's V_GS and drives M3's gate (vcn).
  reset   MF, a PMOS in weak-inversion saturation, source (and well) at csa, drain
          at in, gate at vg: it carries the detector leakage plus the floor, the
          input device's gate current I_G (tens of pA; v2's sink M0 is gone: its
          own shot noise and an off-current of 7.5 pA to 0.26 nA over PVT, doc/adr/0017),
          and its conductance g = I/(n U_T) follows the leakage (De Geronimo's
          self-adaptive reset). vg comes from a replica stack from VDD (MR1, then
          MR2 = n_rep fingers of MF) carrying I_r, so V(csa) = VDD - V_SG(MR1) when
          MF carries I_r / n_rep; it rises by n U_T ln(I / I_G) with leakage.
  PZ      MI = n_pz fingers of MF (same source, gate, well) and C_z = n_pz C_f from
          csa to x: the current into the shaper is n_pz times the detector current
          at every leakage, so the CSA's pole (C_f / g) cancels (doc/adr/0009).
  shaper  x --R_c-- sin, the inverting input of a two-stage amplifier: NMOS pair
          M5A/M5B (sin held at vrs, a resistor-fed NMOS diode), PMOS mirror M6A/M6B,
          PMOS output stage M7 with the NMOS leg M8, Miller C_m through R_z; C_f2 ||
          R_f2 (rppd) from out to sin. MOS sinks I_os at x, which lifts the output's
          rest level by I_os R_f2 above sin (doc/adr/0010).
The CSA output rests near VDD - 0.36 V and rises; the shaper output rests near
0.60 V (ground-referenced) and falls. n_pz I_leak flows into the shaper and moves
its baseline down by n_pz I_leak R_f2 (doc/adr/0009).

Bias: `ibias` sinks the reference current into the NMOS diode MB0 (net ibias is
its gate). MB1 mirrors it into the PMOS diode MB2 (vbp). Mirrored legs are finger
multiples of the unit at their gate. The nA rail: MB11 (1/10 unit) feeds the PMOS
diode MB12 (vbr); the long narrow MB9 on vbr gives I_r into the NMOS diode MB13
(vnr), which MR3 (I_r x wr3 / wnr, the replica stack) mirrors.
"""
from dataclasses import dataclass, asdict

from .model import Device, MatchGroup, Subckt

PINS = ["vdd", "vss", "ibias", "in", "csa", "out"]


@dataclass
class ChannelParams:
    # reference
    i_ref: float = 10e-6          # A, sunk into ibias by the bias block (bench: ideal source)
    # CSA input device and legs
    w1: float = 800.0             # um, total: C_gg ~ C_det / 3 in weak inversion (doc/adr/0017)
    l1: float = 0.5               # 0.25 um lets its gate-drain tunnelling push current into `in` at ff, 85 C
    ng1: int = 160
    m1: int = 4                   # drawn as m1 units (w1/m1, ng1/m1) in its own ring
    i1: float = 170e-6            # A, design current of M1 (hand analysis); R2 sets it
    r2_w: float = 1.0             # high-current leg resistor (rppd)
    r2_l: float = 21.0
    r2_b: int = 0
    n_out: int = 1                # CSA output leg = n_out x i_ref
    wpb: float = 64.0             # PMOS rail diode MB2 and output leg M4: W/L = 32, so M4 stays saturated with
    lpb: float = 2.0              # 1 nA of leakage at 85 C and 1.08 V on the bias block's PTAT current (doc/adr/0013)
    ngpb: int = 8                 # fingers per rail unit (an 8 um finger keeps the well tie within LU.a)
    m_rail: int = 4               # MB2 drawn as m_rail units, interleaved with M4's
    m4: int = 2                   # M4's units: the output leg is i_ref x m4 / m_rail (5 uA: its noise and the
                                  # bias tap's reach `in` through it, doc/adr/0017)
    # unit devices of the mirrors (one finger each)
    wn_u: float = 8.0
    ln_u: float = 2.0
    wp_u: float = 4.0
    lp_u: float = 2.0
    m_mirror: int = 2             # the 1:1 NMOS mirrors from ibias (W/L wn_u/ln_u) each drawn as m_mirror
                                  # parallel units of wn_u / (m_mirror ln_u): the same W/L and finger width, interleaved
    # cascode devices
    w3: float = 40.0
    l3: float = 2.0
    ng3: int = 8
    wbst: float = 60.0            # MBST: regulated-cascode amplifier (a1 -> vcn), denser than M1: a1 >= V_GS(M1);
    lbst: float = 2.0             # L = 2 um for its flicker noise, which moves a1
    ngbst: int = 8
    rbl_w: float = 1.0            # its load resistor (rppd, ~40 uA)
    rbl_l: float = 60.0
    rbl_b: int = 0
    # feedback C and the adaptive reset
    cf_side: float = 10.0         # um, square cmim (C_f)
    wf: float = 0.5               # MF: one finger of wf x lf (PMOS, weak inversion)
    lf: float = 4.0
    n_pz: int = 50                # MI = n_pz fingers of MF; C_z = n_pz C_f (MI and MR2 drawn as units of MF): R_c's
                                  # noise falls as 1 / n_pz, the CSA's gain error from R_c's load grows (doc/adr/0017)
    cz_side: float = 71.0         # um, square cmim: n_pz x C(cf_side) (area and edge) over cz_m parallel plates
    cz_m: int = 1                 # MIM.g: one MIM device at most 5625 um^2
    n_rep: int = 20               # MR2 = n_rep fingers of MF: V_SG(MR2 at I_r) = V_SG(MF at I_r/n_rep)
    wr1: float = 0.2              # MR1: sets VDD - V(csa)
    lr1: float = 12.0
    cvg_side: float = 20.0        # um, vg decoupling cmim (to vdd)
    wn_div: float = 0.8           # 1/10 NMOS unit for the nA rail
    wpr: float = 0.15             # MB9: long narrow PMOS on vbr, I_r ~ nA
    lpr: float = 40.0
    wnr: float = 2.0              # MB13 (vnr diode) and MR3 (I_r sink)
    lnr: float = 8.0
    wr3: float = 1.2              # MR3: the replica's current I_r x wr3 / wnr; with the floor at M1's gate current
                                  # (tens of pA) it puts V(csa) mid-window: MI's room below, M4's above with 1 nA
                                  # of leakage at 85 C (doc/adr/0017)
    ng13: int = 1
    # shaper: two-stage amplifier, NMOS pair (sin inverting, vrs setting sin's
    # DC level from ground), PMOS mirror load, PMOS output stage, Miller C
    w5: float = 256.0             # input pair M5A/M5B (weak inversion: a low V_GS keeps the tail's room)
    l5: float = 2.0
    ng5: int = 64
    m5: int = 4                   # each drawn as m5 units (w5/m5, ng5/m5), ABBA in two rows
    w6: float = 8.0               # mirror load M6A/M6B (5 uA each)
    l6: float = 2.0
    m6: int = 2                   # each drawn as m6 units (w6/m6), ABBA
    w7: float = 48.0              # output stage M7 (10 uA): low V_dsat at the top of the output swing; its gm
    l7: float = 1.0               # refers its and M8's noise to the amplifier's input
    ng7: int = 4
    n_out2: int = 1               # shaper output leg, x i_ref (fingers of the NMOS unit)
    wrs: float = 9.9              # vrs diode: V(sin) ~ 0.46 V, room for MI below V(csa) (doc/adr/0017)
    lrs: float = 2.0
    ngrs: int = 2
    r3_w: float = 1.0             # vrs source resistor (rppd)
    r3_l: float = 70.0
    r3_b: int = 0
    ccm_side: float = 40.0        # um, Miller cmim (a2 -> out, through R_z): f_u ~ 9 MHz; the noise gain of the
                                  # CR-RC stays ~1 up to f_u, so the amplifier's wide-band noise falls as 1 / C_m
    rz_w: float = 0.5
    rz_l: float = 10.0
    wos: float = 1.0              # I_os sink at x: W/L of the NMOS unit / 88 (large area: its 1/f lands at the shaper input)
    los: float = 22.0
    cf2_side: float = 23.78       # um, C_f2: centres the gain between the cold pre-layout and hot post-layout extremes (doc/adr/0013)
    rc_w: float = 0.5
    rc_l: float = 42.1            # um per segment
    rc_b: int = 7                # bends: total length (b+1) x l
    rf2_w: float = 0.5
    rf2_l: float = 71.1
    rf2_b: int = 42

    @property
    def out_leg_share(self) -> float:
        """The CSA output leg M4 against the rail diode MB2: its current over i_ref,
        its width over wpb (M4 is m4 x n_out units of MB2's m_rail)."""
        return self.m4 * self.n_out / self.m_rail

    def as_dict(self):
        return asdict(self)


def channel(p: ChannelParams = None, name="necsa_channel") -> Subckt:
    p = p or ChannelParams()
    s = Subckt(name, list(PINS), doc=f"{name}: generated by necsa.netlist.channel")

    # --- bias: reference diode and the PMOS rail -----------------------------
    mu = p.m_mirror
    s.add(Device("MB0", "nmos", ("ibias", "ibias", "vss", "vss"), p.wn_u, p.ln_u * mu, 1, m=mu, role="ref diode"))
    s.add(Device("MB1", "nmos", ("vbp", "ibias", "vss", "vss"), p.wn_u, p.ln_u * mu, 1, m=mu, role="mirror to PMOS rail"))
    s.add(Device("MB2", "pmos", ("vbp", "vbp", "vdd", "vdd"), p.wpb / p.m_rail, p.lpb, p.ngpb // p.m_rail, m=p.m_rail,
                 role="PMOS diode"))
    # nA rail: a 1/10 NMOS unit feeds a PMOS unit diode (vbr); the long narrow MB9
    # on vbr gives I_r ~ nA without a mirror ratio of 1000; MB13 turns it into an
    # NMOS rail (vnr) for the sinks of the replica stack and of the reset floor
    s.add(Device("MB11", "nmos", ("vbr", "ibias", "vss", "vss"), p.wn_div, p.ln_u, 1, role="nA rail sink"))
    s.add(Device("MB12", "pmos", ("vbr", "vbr", "vdd", "vdd"), p.wp_u, p.lp_u, 1, role="nA rail diode"))
    s.add(Device("MB9", "pmos", ("vnr", "vbr", "vdd", "vdd"), p.wpr, p.lpr, 1, role="I_r source"))
    s.add(Device("MB13", "nmos", ("vnr", "vnr", "vss", "vss"), p.wnr, p.lnr, p.ng13, role="I_r diode"))
    # replica stack: V(csa) = VDD - V_SG(MR1) when MF carries I_r / n_rep
    s.add(Device("MR1", "pmos", ("r1", "r1", "vdd", "vdd"), p.wr1, p.lr1, 1, role="csa level replica"))
    s.add(Device("MR2", "pmos", ("vg", "vg", "r1", "r1"), p.wf, p.lf, 1, m=p.n_rep, role="MF replica"))
    s.add(Device("MR3", "nmos", ("vg", "vnr", "vss", "vss"), p.wr3, p.lnr, p.ng13, role="replica sink"))
    # vg follows VDD through the stack: hold it to VDD, not to ground
    s.add(Device("CVG", "cmim", ("vg", "vdd"), p.cvg_side, p.cvg_side, role="reset gate decoupling"))

    # --- CSA ----------------------------------------------------------------
    s.add(Device("M1", "nmos", ("a1", "in", "vss", "vss"), p.w1 / p.m1, p.l1, p.ng1 // p.m1, m=p.m1, role="CSA input"))
    # high-current leg: an rppd resistor, not a mirrored PMOS (doc/adr/0004)
    s.add(Device("R2", "rppd", ("vdd", "a1", "vss"), p.r2_w, p.r2_l, b=p.r2_b, role="CSA high-current leg"))
    s.add(Device("M3", "nmos", ("csa", "vcn", "a1", "vss"), p.w3, p.l3, p.ng3, role="CSA cascode"))
    # regulated cascode: MBST holds a1 at its V_GS (M1's density, so M1 keeps
    # V_DS ~ V_GS over corners) and multiplies the cascode's output resistance by
    # its gain; its noise moves a1 like vcn's did, hence ~40 uA (doc/adr/0010)
    s.add(Device("MBST", "nmos", ("vcn", "a1", "vss", "vss"), p.wbst, p.lbst, p.ngbst, role="cascode regulation amplifier"))
    # resistor load: a PMOS load would carry the vbp rail's noise into a1
    s.add(Device("RBL", "rppd", ("vdd", "vcn", "vss"), p.rbl_w, p.rbl_l, b=p.rbl_b, role="regulation amplifier load"))
    s.add(Device("M4", "pmos", ("csa", "vbp", "vdd", "vdd"), p.wpb / p.m_rail, p.lpb, p.ngpb // p.m_rail,
                 m=p.m4 * p.n_out, role="CSA output leg"))
    s.add(Device("CF", "cmim", ("in", "csa"), p.cf_side, p.cf_side, role="CSA feedback C"))
    # adaptive reset: PMOS in weak-inversion saturation, source and well at csa
    s.add(Device("MF", "pmos", ("in", "vg", "csa", "csa"), p.wf, p.lf, 1, role="CSA adaptive reset"))

    # --- pole-zero network and CR-RC shaper -----------------------------------
    s.add(Device("CZ", "cmim", ("x", "csa"), p.cz_side, p.cz_side, m=p.cz_m, role="pole-zero C (n_pz C_f)"))
    s.add(Device("MI", "pmos", ("x", "vg", "csa", "csa"), p.wf, p.lf, 1, m=p.n_pz, role="pole-zero copy of MF"))
    s.add(Device("MOS", "nmos", ("x", "ibias", "vss", "vss"), p.wos, p.los, 1, role="shaper rest-level sink"))
    s.add(Device("RC", "rppd", ("x", "sin", "vss"), p.rc_w, p.rc_l, b=p.rc_b, role="shaper coupling R"))
    # vrs: a resistor-fed NMOS diode (~40 uA, quiet: its noise is the shaper's
    # input noise); the pair holds sin at vrs
    s.add(Device("R3", "rppd", ("vdd", "vrs", "vss"), p.r3_w, p.r3_l, b=p.r3_b, role="vrs source"))
    s.add(Device("MB6", "nmos", ("vrs", "vrs", "vss", "vss"), p.wrs, p.lrs, p.ngrs, role="vrs diode"))
    s.add(Device("M5T", "nmos", ("tl", "ibias", "vss", "vss"), p.wn_u, p.ln_u * mu, 1, m=mu, role="shaper pair tail"))
    s.add(Device("M5A", "nmos", ("a2", "vrs", "tl", "vss"), p.w5 / p.m5, p.l5, p.ng5 // p.m5, m=p.m5,
                 role="shaper pair, reference side"))
    s.add(Device("M5B", "nmos", ("d5", "sin", "tl", "vss"), p.w5 / p.m5, p.l5, p.ng5 // p.m5, m=p.m5,
                 role="shaper pair, input side"))
    s.add(Device("M6A", "pmos", ("a2", "d5", "vdd", "vdd"), p.w6 / p.m6, p.l6, 1, m=p.m6, role="shaper mirror load"))
    s.add(Device("M6B", "pmos", ("d5", "d5", "vdd", "vdd"), p.w6 / p.m6, p.l6, 1, m=p.m6, role="shaper mirror diode"))
    s.add(Device("M7", "pmos", ("out", "a2", "vdd", "vdd"), p.w7, p.l7, p.ng7, role="shaper output stage"))
    s.add(Device("M8", "nmos", ("out", "ibias", "vss", "vss"), p.wn_u, p.ln_u * mu, 1, m=mu * p.n_out2,
                 role="shaper output leg"))
    # Miller compensation with a nulling resistor (R_z ~ 1/g_m7)
    s.add(Device("RZ", "rppd", ("a2", "cz2", "vss"), p.rz_w, p.rz_l, b=0, role="Miller zero resistor"))
    s.add(Device("CCM", "cmim", ("cz2", "out"), p.ccm_side, p.ccm_side, role="Miller C"))
    s.add(Device("CF2", "cmim", ("sin", "out"), p.cf2_side, p.cf2_side, role="shaper feedback C"))
    s.add(Device("RF2", "rppd", ("out", "sin", "vss"), p.rf2_w, p.rf2_l, b=p.rf2_b, role="shaper feedback R"))

    # --- matched groups: their dummies (a unit of the group, every terminal on its
    # rail: the group's well or substrate net) and the floorplan --------------------
    s.groups = match_groups(p)
    for g in s.groups:
        unit = s.device(g.members[0])
        for dn, rail in zip(g.dummies, DUMMY_RAILS[g.name]):
            s.add(Device(dn, g.kind, (rail,) * 4, unit.w, unit.l, unit.ng, m=g.slots()[dn],
                         role=f"dummy of the {g.name} group (gate tied off)"))
    s.floorplan = [list(r) for r in FLOORPLAN]
    s.pin_top = ["out"]        # labelled on its top-most track: `out` on the top edge, `in` at the bottom
    s.pin_at = {"in": "input", "vss": "input"}     # labelled above the input device's group
    return s


# the dummies' rail: the group's substrate (vss), its well (vdd), or, in the reset
# group, the well of the units beside them (csa for MF and MI, r1 for MR2)
DUMMY_RAILS = {"input": ("vss",), "shaper_pair": ("vss",), "shaper_mirror": ("vdd",),
               "reset": ("csa", "r1"), "nmos_mirrors": ("vss",), "pmos_rail": ("vdd",)}
# rows, bottom first: the input device next to `in` at the bottom edge, the reset
# and pole-zero array above it, the shaper, and its output stage at the top edge
FLOORPLAN = (("@input", "CF"),
             ("@reset", "M3", "MBST", "R2", "RC", "CVG"),
             ("CZ", "RF2", "CF2", "CCM", "RBL", "R3"),
             ("@pmos_rail", "@nmos_mirrors", "@shaper_mirror", "MR3"),
             ("@shaper_pair", "MB9", "MB12", "MR1", "MB13"),
             ("MOS", "MB11", "MB6", "RZ", "M7"))


def _reset_rows(n_pz: int, n_rep: int) -> tuple:
    """MI's n_pz units in an odd number R of rows of an even count C (C nearest 10), MF's
    one unit at the centre of the middle row; MR2's n_rep units split over a row below
    and a row above; MDF / MDR (dummies on MF's and MR2's wells) at every row end."""
    if n_pz % 2 or n_rep % 2:
        raise ValueError(f"the reset array needs even unit counts, not n_pz={n_pz}, n_rep={n_rep}")
    fits = [(abs(n_pz // r - 10), r) for r in range(1, n_pz + 1, 2) if n_pz % r == 0 and (n_pz // r) % 2 == 0]
    if not fits:
        raise ValueError(f"n_pz={n_pz} does not fill an odd number of rows of an even count")
    r = min(fits)[1]
    c = n_pz // r
    mi = ("MDF",) + ("MI",) * c + ("MDF",)
    mid = ("MDF",) + ("MI",) * (c // 2) + ("MF",) + ("MI",) * (c // 2) + ("MDF",)
    mr = ("MDR",) + ("MR2",) * (n_rep // 2) + ("MDR",)
    return (mr,) + (mi,) * (r // 2) + (mid,) + (mi,) * (r // 2) + (mr,)


def match_groups(p: ChannelParams = None) -> list:
    """The channel's matched groups (necsa.netlist.model.MatchGroup) with their
    placement: rows of unit slots, bottom row first, a dummy at both ends of each."""
    p = p or ChannelParams()
    if (p.m1, p.m5, p.m6, p.m_mirror, p.m_rail, p.m4, p.n_out, p.n_out2) != (4, 4, 2, 2, 4, 2, 1, 1):
        raise ValueError("the channel's matched placements are drawn for the unit counts of ChannelParams' defaults")
    return [
        MatchGroup("input", "nmos", ("M1",), "alone, with dummies and a ring of its own, two rows of two",
                   "the input device's noise: no substrate or well noise into its gate; two rows halve its "
                   "gate and source tracks (their resistance is series noise)", dummies=("MD1",),
                   rows=(("MD1", "M1", "M1", "MD1"), ("MD1", "M1", "M1", "MD1")), ring="vss"),
        MatchGroup("shaper_pair", "nmos", ("M5A", "M5B"), "ABBA in one row, BAAB in the next",
                   "the shaper's input pair offset", dummies=("MD5",),
                   rows=(("MD5", "M5A", "M5B", "M5B", "M5A", "MD5"), ("MD5", "M5B", "M5A", "M5A", "M5B", "MD5")),
                   ring="vss"),
        MatchGroup("shaper_mirror", "pmos", ("M6A", "M6B"), "ABBA", "the shaper's active load", dummies=("MD6",),
                   rows=(("MD6", "M6A", "M6B", "M6B", "M6A", "MD6"),), ring="vdd"),
        MatchGroup("reset", "pmos", ("MF", "MI", "MR2"),
                   f"MF's one unit at the centre of MI's {p.n_pz}, MR2's {p.n_rep} in the rows above and below",
                   f"the 1:{p.n_pz} pole-zero and 1:{p.n_rep} replica ratios share a centroid", dummies=("MDF", "MDR"),
                   rows=_reset_rows(p.n_pz, p.n_rep),
                   ring="vdd"),
        MatchGroup("nmos_mirrors", "nmos", ("MB0", "MB1", "M5T", "M8"), "2-D: a row and its point mirror",
                   "the currents mirrored 1:1 from ibias", dummies=("MDM",),
                   rows=(("MDM", "MB0", "MB1", "M5T", "M8", "MDM"), ("MDM", "M8", "M5T", "MB1", "MB0", "MDM")),
                   ring="vss"),
        MatchGroup("pmos_rail", "pmos", ("MB2", "M4"), "ABA in two rows: M4's two units on the centre column",
                   "the CSA's output-leg current (1:2 of the rail diode)", dummies=("MDB",),
                   rows=(("MDB", "MB2", "M4", "MB2", "MDB"), ("MDB", "MB2", "M4", "MB2", "MDB")),
                   ring="vdd"),
    ]
