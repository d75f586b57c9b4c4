"""Channel generator (v2): CSA (NMOS input, regulated split-leg cascode) with a
leakage-adaptive continuous reset and pole-zero cancellation, CR-RC shaper (a
two-stage amplifier), and the mirrors that bias them from one pin current.

Signal path (negative detector charge, electron-collecting anode):
  CSA     in --M1 (NMOS CS)--a1--M3 (NMOS cascode)--csa; high-current leg R2 (rppd)
          into a1, low-current output leg M4 (PMOS) into csa; C_f from csa to in;
          MBST (load RBL) holds a1 at M1's V_GS and drives M3's gate (vcn).
  reset   MF, a PMOS in weak-inversion saturation, source (and well) at csa, drain
          at in, gate at vg: it carries the detector leakage plus a floor I_0 (M0),
          and its conductance g = I/(n U_T) follows the leakage (De Geronimo's
          self-adaptive reset). vg comes from a replica stack from VDD (MR1, then
          MR2 = n_rep fingers of MF) carrying I_r, so V(csa) = VDD - V_SG(MR1) when
          MF carries I_r / n_rep; it rises by n U_T ln(I / I_0) with leakage.
  PZ      MI = n_pz fingers of MF (same source, gate, well) and C_z = n_pz C_f from
          csa to x: the current into the shaper is n_pz times the detector current
          at every leakage, so the CSA's pole (C_f / g) cancels (doc/adr/0009).
  shaper  x --R_c-- sin, the inverting input of a two-stage amplifier: NMOS pair
          M5A/M5B (sin held at vrs, a resistor-fed NMOS diode), PMOS mirror M6A/M6B,
          PMOS output stage M7 with the NMOS leg M8, Miller C_m through R_z; C_f2 ||
          R_f2 (rppd) from out to sin. MOS sinks I_os at x, which lifts the output's
          rest level by I_os R_f2 above sin (doc/adr/0010).
The CSA output rests near VDD - 0.37 V and rises; the shaper output rests near
0.71 V (ground-referenced) and falls. n_pz I_leak flows into the shaper and moves
its baseline down by n_pz I_leak R_f2 (doc/adr/0009).

Bias: `ibias` sinks the reference current into the NMOS diode MB0 (net ibias is
its gate). MB1 mirrors it into the PMOS diode MB2 (vbp). Mirrored legs are finger
multiples of the unit at their gate. The nA rail: MB11 (1/10 unit) feeds the PMOS
diode MB12 (vbr); the long narrow MB9 on vbr gives I_r into the NMOS diode MB13
(vnr), which MR3 (I_r, replica stack) and M0 (I_0 ~ I_r/30, reset floor) mirror.
"""
from dataclasses import dataclass, asdict

from .model import Device, MatchGroup, Subckt

PINS = ["vdd", "vss", "ibias", "in", "csa", "out"]


@dataclass
class ChannelParams:
    # reference
    i_ref: float = 10e-6          # A, sunk into ibias by the bias block (bench: ideal source)
    # CSA input device and legs
    w1: float = 100.0              # um, total
    l1: float = 1.0
    ng1: int = 20
    i1: float = 100e-6            # A, design current of M1 (hand analysis); R2 sets it
    r2_w: float = 1.0             # high-current leg resistor (rppd)
    r2_l: float = 44.0
    r2_b: int = 0
    n_out: int = 1                # CSA output leg = n_out x i_ref
    wpb: float = 64.0             # PMOS rail diode MB2 and output leg M4: W/L = 32, so M4 stays saturated with
    lpb: float = 2.0              # 1 nA of leakage at 85 C and 1.08 V on the bias block's PTAT current (doc/adr/0013)
    ngpb: int = 8                 # fingers per rail unit (an 8 um finger keeps the well tie within LU.a)
    # unit devices of the mirrors (one finger each)
    wn_u: float = 8.0
    ln_u: float = 2.0
    wp_u: float = 4.0
    lp_u: float = 2.0
    # cascode devices
    w3: float = 40.0
    l3: float = 2.0
    ng3: int = 8
    wbst: float = 30.0            # MBST: regulated-cascode amplifier (a1 -> vcn), a little denser than M1: a1 >= V_GS(M1)
    lbst: float = 1.0
    ngbst: int = 8
    rbl_w: float = 1.0            # its load resistor (rppd, ~40 uA)
    rbl_l: float = 60.0
    rbl_b: int = 0
    # feedback C and the adaptive reset
    cf_side: float = 10.0         # um, square cmim (C_f)
    wf: float = 0.5               # MF: one finger of wf x lf (PMOS, weak inversion)
    lf: float = 4.0
    n_pz: int = 50                # MI = n_pz fingers of MF; C_z = n_pz C_f
    m_pz: int = 5                 # MI drawn as m_pz copies of n_pz/m_pz fingers (well ties within 20 um)
    cz_side: float = 71.0         # um, square cmim: n_pz x C(cf_side) (area and edge)
    n_rep: int = 20               # MR2 = n_rep fingers of MF: V_SG(MR2 at I_r) = V_SG(MF at I_r/n_rep)
    m_rep: int = 2                # drawn as m_rep copies
    wr1: float = 0.2              # MR1: sets VDD - V(csa)
    lr1: float = 12.0
    cvg_side: float = 20.0        # um, vg decoupling cmim (to vdd)
    wn_div: float = 0.8           # 1/10 NMOS unit for the nA rail
    wpr: float = 0.15             # MB9: long narrow PMOS on vbr, I_r ~ nA
    lpr: float = 40.0
    wnr: float = 2.0              # MB13 (vnr diode) and MR3 (I_r sink)
    lnr: float = 8.0
    ng13: int = 1
    w0: float = 0.15              # M0: reset floor I_0 ~ I_r / 30 (W/L 1/167 of MB13; narrow-width gain)
    l0: float = 100.0
    # shaper: two-stage amplifier, NMOS pair (sin inverting, vrs setting sin's
    # DC level from ground), PMOS mirror load, PMOS output stage, Miller C
    w5: float = 128.0             # input pair M5A/M5B (weak inversion: a low V_GS keeps the tail's room)
    l5: float = 1.0
    ng5: int = 32
    w6: float = 4.0               # mirror load M6A/M6B (5 uA each)
    l6: float = 1.0
    w7: float = 16.0              # output stage M7 (10 uA): low V_dsat at the top of the output swing
    l7: float = 1.0
    n_out2: int = 1               # shaper output leg, x i_ref (fingers of the NMOS unit)
    wrs: float = 6.6              # vrs diode: V(sin) ~ 0.5 V
    lrs: float = 2.0
    ngrs: int = 1
    r3_w: float = 1.0             # vrs source resistor (rppd)
    r3_l: float = 70.0
    r3_b: int = 0
    ccm_side: float = 18.0        # um, Miller cmim (a2 -> out, through R_z)
    rz_w: float = 0.5
    rz_l: float = 10.0
    wos: float = 1.0              # I_os sink at x: W/L of the NMOS unit / 90 (large area: its 1/f lands at the shaper input)
    los: float = 22.0
    cf2_side: float = 23.58       # um, C_f2: centres the gain between the cold pre-layout and hot post-layout extremes (doc/adr/0013)
    rc_w: float = 0.5
    rc_l: float = 31.0            # um per segment
    rc_b: int = 10               # bends: total length (b+1) x l
    rf2_w: float = 0.5
    rf2_l: float = 53.2
    rf2_b: int = 60

    def as_dict(self):
        return asdict(self)


def channel(p: ChannelParams = None, name="necsa_channel") -> Subckt:
    p = p or ChannelParams()
    s = Subckt(name, list(PINS), doc=f"{name}: generated by necsa.netlist.channel")

    # --- bias: reference diode and the PMOS rail -----------------------------
    s.add(Device("MB0", "nmos", ("ibias", "ibias", "vss", "vss"), p.wn_u, p.ln_u, 1, role="ref diode"))
    s.add(Device("MB1", "nmos", ("vbp", "ibias", "vss", "vss"), p.wn_u, p.ln_u, 1, role="mirror to PMOS rail"))
    s.add(Device("MB2", "pmos", ("vbp", "vbp", "vdd", "vdd"), p.wpb, p.lpb, p.ngpb, role="PMOS diode"))
    # nA rail: a 1/10 NMOS unit feeds a PMOS unit diode (vbr); the long narrow MB9
    # on vbr gives I_r ~ nA without a mirror ratio of 1000; MB13 turns it into an
    # NMOS rail (vnr) for the sinks of the replica stack and of the reset floor
    s.add(Device("MB11", "nmos", ("vbr", "ibias", "vss", "vss"), p.wn_div, p.ln_u, 1, role="nA rail sink"))
    s.add(Device("MB12", "pmos", ("vbr", "vbr", "vdd", "vdd"), p.wp_u, p.lp_u, 1, role="nA rail diode"))
    s.add(Device("MB9", "pmos", ("vnr", "vbr", "vdd", "vdd"), p.wpr, p.lpr, 1, role="I_r source"))
    s.add(Device("MB13", "nmos", ("vnr", "vnr", "vss", "vss"), p.wnr, p.lnr, p.ng13, role="I_r diode"))
    # replica stack: V(csa) = VDD - V_SG(MR1) when MF carries I_r / n_rep
    s.add(Device("MR1", "pmos", ("r1", "r1", "vdd", "vdd"), p.wr1, p.lr1, 1, role="csa level replica"))
    s.add(Device("MR2", "pmos", ("vg", "vg", "r1", "r1"), p.wf * p.n_rep / p.m_rep, p.lf, p.n_rep // p.m_rep,
                 m=p.m_rep, role="MF replica"))
    s.add(Device("MR3", "nmos", ("vg", "vnr", "vss", "vss"), p.wnr, p.lnr, p.ng13, role="replica sink"))
    # vg follows VDD through the stack: hold it to VDD, not to ground
    s.add(Device("CVG", "cmim", ("vg", "vdd"), p.cvg_side, p.cvg_side, role="reset gate decoupling"))

    # --- CSA ----------------------------------------------------------------
    s.add(Device("M1", "nmos", ("a1", "in", "vss", "vss"), p.w1, p.l1, p.ng1, role="CSA input"))
    # high-current leg: an rppd resistor, not a mirrored PMOS (doc/adr/0004)
    s.add(Device("R2", "rppd", ("vdd", "a1", "vss"), p.r2_w, p.r2_l, b=p.r2_b, role="CSA high-current leg"))
    s.add(Device("M3", "nmos", ("csa", "vcn", "a1", "vss"), p.w3, p.l3, p.ng3, role="CSA cascode"))
    # regulated cascode: MBST holds a1 at its V_GS (M1's density, so M1 keeps
    # V_DS ~ V_GS over corners) and multiplies the cascode's output resistance by
    # its gain; its noise moves a1 like vcn's did, hence ~40 uA (doc/adr/0010)
    s.add(Device("MBST", "nmos", ("vcn", "a1", "vss", "vss"), p.wbst, p.lbst, p.ngbst, role="cascode regulation amplifier"))
    # resistor load: a PMOS load would carry the vbp rail's noise into a1
    s.add(Device("RBL", "rppd", ("vdd", "vcn", "vss"), p.rbl_w, p.rbl_l, b=p.rbl_b, role="regulation amplifier load"))
    s.add(Device("M4", "pmos", ("csa", "vbp", "vdd", "vdd"), p.wpb * p.n_out, p.lpb, p.ngpb * p.n_out, role="CSA output leg"))
    s.add(Device("CF", "cmim", ("in", "csa"), p.cf_side, p.cf_side, role="CSA feedback C"))
    # adaptive reset: PMOS in weak-inversion saturation, source and well at csa
    s.add(Device("MF", "pmos", ("in", "vg", "csa", "csa"), p.wf, p.lf, 1, role="CSA adaptive reset"))
    s.add(Device("M0", "nmos", ("in", "vnr", "vss", "vss"), p.w0, p.l0, 1, role="reset floor I_0"))

    # --- pole-zero network and CR-RC shaper -----------------------------------
    s.add(Device("CZ", "cmim", ("x", "csa"), p.cz_side, p.cz_side, role="pole-zero C (n_pz C_f)"))
    s.add(Device("MI", "pmos", ("x", "vg", "csa", "csa"), p.wf * p.n_pz / p.m_pz, p.lf, p.n_pz // p.m_pz,
                 m=p.m_pz, role="pole-zero copy of MF"))
    s.add(Device("MOS", "nmos", ("x", "ibias", "vss", "vss"), p.wos, p.los, 1, role="shaper rest-level sink"))
    s.add(Device("RC", "rppd", ("x", "sin", "vss"), p.rc_w, p.rc_l, b=p.rc_b, role="shaper coupling R"))
    # vrs: a resistor-fed NMOS diode (~40 uA, quiet: its noise is the shaper's
    # input noise); the pair holds sin at vrs
    s.add(Device("R3", "rppd", ("vdd", "vrs", "vss"), p.r3_w, p.r3_l, b=p.r3_b, role="vrs source"))
    s.add(Device("MB6", "nmos", ("vrs", "vrs", "vss", "vss"), p.wrs, p.lrs, p.ngrs, role="vrs diode"))
    s.add(Device("M5T", "nmos", ("tl", "ibias", "vss", "vss"), p.wn_u, p.ln_u, 1, role="shaper pair tail"))
    s.add(Device("M5A", "nmos", ("a2", "vrs", "tl", "vss"), p.w5, p.l5, p.ng5, role="shaper pair, reference side"))
    s.add(Device("M5B", "nmos", ("d5", "sin", "tl", "vss"), p.w5, p.l5, p.ng5, role="shaper pair, input side"))
    s.add(Device("M6A", "pmos", ("a2", "d5", "vdd", "vdd"), p.w6, p.l6, 1, role="shaper mirror load"))
    s.add(Device("M6B", "pmos", ("d5", "d5", "vdd", "vdd"), p.w6, p.l6, 1, role="shaper mirror diode"))
    s.add(Device("M7", "pmos", ("out", "a2", "vdd", "vdd"), p.w7, p.l7, 1, role="shaper output stage"))
    s.add(Device("M8", "nmos", ("out", "ibias", "vss", "vss"), p.wn_u * p.n_out2, p.ln_u, p.n_out2, role="shaper output leg"))
    # Miller compensation with a nulling resistor (R_z ~ 1/g_m7)
    s.add(Device("RZ", "rppd", ("a2", "cz2", "vss"), p.rz_w, p.rz_l, b=0, role="Miller zero resistor"))
    s.add(Device("CCM", "cmim", ("cz2", "out"), p.ccm_side, p.ccm_side, role="Miller C"))
    s.add(Device("CF2", "cmim", ("sin", "out"), p.cf2_side, p.cf2_side, role="shaper feedback C"))
    s.add(Device("RF2", "rppd", ("out", "sin", "vss"), p.rf2_w, p.rf2_l, b=p.rf2_b, role="shaper feedback R"))
    return s


def match_groups() -> list:
    """The channel's matched groups (necsa.netlist.model.MatchGroup)."""
    return [
        MatchGroup("input", "nmos", ("M1",), "alone, with dummies and a ring of its own",
                   "the input device's noise: no substrate or well noise into its gate"),
        MatchGroup("shaper_pair", "nmos", ("M5A", "M5B"), "ABBA (or 2-D)", "the shaper's input pair offset"),
        MatchGroup("shaper_mirror", "pmos", ("M6A", "M6B"), "ABBA", "the shaper's active load"),
        MatchGroup("reset", "pmos", ("MF", "MI", "MR2"), "MF inside MI's array, MR2 with them",
                   "the 1:50 pole-zero and 1:20 replica ratios share a centroid"),
        MatchGroup("nmos_mirrors", "nmos", ("MB0", "MB1", "M5T", "M8", "MOS"), "interleaved",
                   "the currents mirrored from ibias"),
        MatchGroup("pmos_rail", "pmos", ("MB2", "M4"), "interleaved", "the CSA's output-leg current"),
    ]
