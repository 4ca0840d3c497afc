from draw_core import (Floorplan, Pin, Row, SD, SEGMENT_GAP, TRACK_PITCH, TRUNK_PITCH, ROW_GAP, STRAP_GAP, STRAP,
                       DIFF, NSDM, PSDM, POLY, POLYRES, RPM, NPC, LICON, LI, MCON, M1, M2, M3, NWELL, nm, half,
                       centroid_order, interleaved, blocks_to_stripes, tap_strip, check_used, route, write_cells)

LVTN = (125, 44)


# device sizes, equal to circuits/trim_sense.spice: mos (w, l, nf), resistor (w, l), mim (w, l)
SIZES = {
    # input buffers
    "xmon_n1": (0.5, 0.5, 1),
    "xmon_p1": (1, 0.5, 1),
    "xmon_n2": (0.5, 0.5, 1),
    "xmon_p2": (1, 0.5, 1),
    "xmchop_n1": (0.5, 0.5, 1),
    "xmchop_p1": (1, 0.5, 1),
    "xmchop_n2": (0.5, 0.5, 1),
    "xmchop_p2": (1, 0.5, 1),
    "xmint_n1": (0.5, 0.5, 1),
    "xmint_p1": (1, 0.5, 1),
    "xmint_n2": (0.5, 0.5, 1),
    "xmint_p2": (1, 0.5, 1),
    "xmlatch_n1": (1, 0.5, 1),
    "xmlatch_p1": (2, 0.5, 1),
    "xmlatch_n2": (2, 0.5, 1),
    "xmlatch_p2": (4, 0.5, 1),

    # phases
    "xmsense_na": (0.5, 0.5, 1),
    "xmsense_nb": (0.5, 0.5, 1),
    "xmsense_pa": (1, 0.5, 1),
    "xmsense_pb": (1, 0.5, 1),
    "xmsense_n": (0.5, 0.5, 1),
    "xmsense_p": (1, 0.5, 1),
    "xmlate_n1": (0.42, 2, 1),
    "xmlate_p1": (0.42, 2, 1),
    "xmlate_n2": (0.42, 2, 1),
    "xmlate_p2": (0.42, 2, 1),
    "xmconnect_na": (0.5, 0.5, 1),
    "xmconnect_nb": (0.5, 0.5, 1),
    "xmconnect_pa": (1, 0.5, 1),
    "xmconnect_pb": (1, 0.5, 1),
    "xmconnect_n": (0.5, 0.5, 1),
    "xmconnect_p": (1, 0.5, 1),
    "xmzero_na": (0.5, 0.5, 1),
    "xmzero_nb": (0.5, 0.5, 1),
    "xmzero_pa": (1, 0.5, 1),
    "xmzero_pb": (1, 0.5, 1),
    "xmzero_n": (0.5, 0.5, 1),
    "xmzero_p": (1, 0.5, 1),
    "xmreset_na": (0.5, 0.5, 1),
    "xmreset_nb": (0.5, 0.5, 1),
    "xmreset_pa": (1, 0.5, 1),
    "xmreset_pb": (1, 0.5, 1),
    "xmreset_n": (0.5, 0.5, 1),
    "xmreset_p": (1, 0.5, 1),

    # chop phases and drives
    "xmdraw_na": (0.5, 0.5, 1),
    "xmdraw_nb": (0.5, 0.5, 1),
    "xmdraw_pa": (1, 0.5, 1),
    "xmdraw_pb": (1, 0.5, 1),
    "xmdmid_n": (0.5, 0.5, 1),
    "xmdmid_p": (1, 0.5, 1),
    "xmdlate_n": (0.5, 0.5, 1),
    "xmdlate_p": (1, 0.5, 1),
    "xmxraw_na": (0.5, 0.5, 1),
    "xmxraw_nb": (0.5, 0.5, 1),
    "xmxraw_pa": (1, 0.5, 1),
    "xmxraw_pb": (1, 0.5, 1),
    "xmxmid_n": (0.5, 0.5, 1),
    "xmxmid_p": (1, 0.5, 1),
    "xmxlate_n": (0.5, 0.5, 1),
    "xmxlate_p": (1, 0.5, 1),
    "xmdir_na": (0.5, 0.5, 1),
    "xmdir_nb": (0.5, 0.5, 1),
    "xmdir_pa": (1, 0.5, 1),
    "xmdir_pb": (1, 0.5, 1),
    "xmdir_n": (1, 0.5, 1),
    "xmdir_p": (2, 0.5, 1),
    "xmcro_na": (0.5, 0.5, 1),
    "xmcro_nb": (0.5, 0.5, 1),
    "xmcro_pa": (1, 0.5, 1),
    "xmcro_pb": (1, 0.5, 1),
    "xmcro_n": (1, 0.5, 1),
    "xmcro_p": (2, 0.5, 1),
    "xmdin_na": (0.5, 0.5, 1),
    "xmdin_nb": (0.5, 0.5, 1),
    "xmdin_pa": (1, 0.5, 1),
    "xmdin_pb": (1, 0.5, 1),
    "xmdin_n": (1, 0.5, 1),
    "xmdin_p": (2, 0.5, 1),
    "xmxin_na": (0.5, 0.5, 1),
    "xmxin_nb": (0.5, 0.5, 1),
    "xmxin_pa": (1, 0.5, 1),
    "xmxin_pb": (1, 0.5, 1),
    "xmxin_n": (1, 0.5, 1),
    "xmxin_p": (2, 0.5, 1),

    # input chopper, keepers and isolation
    "xmin_pa": (4, 0.5, 2),
    "xmin_nb": (4, 0.5, 2),
    "xmin_pb": (4, 0.5, 2),
    "xmin_na": (4, 0.5, 2),
    "xmkeep_a": (0.42, 0.5, 1),
    "xmkeep_b": (0.42, 0.5, 1),
    "xmiso_a": (6, 0.5, 2),
    "xmiso_b": (6, 0.5, 2),

    # bias
    "xmref_p": (20, 0.5, 1),
    "xmref_on": (4, 0.5, 1),
    "xmref_n": (10, 0.5, 1),
    "xmload_sink": (10, 0.5, 1),
    "xmload_diode": (10, 1, 1),
    "xrload_diode": (0.35, 11),
    "xmoff_nref": (0.5, 0.5, 1),
    "xmoff_pload": (1, 0.5, 1),

    # preamplifier
    "xmtail": (30, 0.5, 3),
    "xmpair_a": (40, 0.5, 4),
    "xmpair_b": (40, 0.5, 4),
    "xmcas_c": (10, 0.5, 2),
    "xmcas_d": (10, 0.5, 2),
    "xmvcas_p": (2, 1, 1),
    "xrvcas": (0.35, 55),
    "xmvcas_n": (0.5, 2, 1),
    "xmoff_vcas": (0.5, 0.5, 1),
    "xmload_c": (17, 1, 2),
    "xmload_d": (17, 1, 2),
    "xrload_c": (0.35, 6.4),
    "xrload_d": (0.35, 6.4),

    # auto-zero
    "xmaz_c": (1, 3, 1),
    "xmaz_d": (1, 3, 1),
    "xmazs_cn": (0.42, 0.5, 1),
    "xmazs_cp": (0.42, 0.5, 1),
    "xmazs_dn": (0.42, 0.5, 1),
    "xmazs_dp": (0.42, 0.5, 1),
    "xchold_c": (14, 14),
    "xchold_d": (14, 14),
    "xmoff_hold_c": (0.42, 1, 1),
    "xmoff_hold_d": (0.42, 1, 1),
    "xmrep_p": (3, 1, 1),
    "xrrep": (0.35, 37),
    "xmrep_n": (1, 3, 1),

    # output chopper, integrator and its reset
    "xmout_cxn": (2, 0.5, 1),
    "xmout_cxp": (2, 0.5, 1),
    "xmout_dyn": (2, 0.5, 1),
    "xmout_dyp": (2, 0.5, 1),
    "xmout_cyn": (2, 0.5, 1),
    "xmout_cyp": (2, 0.5, 1),
    "xmout_dxn": (2, 0.5, 1),
    "xmout_dxp": (2, 0.5, 1),
    "xcint_x": (14, 14),
    "xcint_y": (14, 14),
    "xmrst_xn": (4, 0.5, 1),
    "xmrst_xp": (4, 0.5, 1),
    "xmrst_yn": (4, 0.5, 1),
    "xmrst_yp": (4, 0.5, 1),
    "xmrst_n": (4, 0.5, 1),
    "xmrst_p": (4, 0.5, 1),

    # latch
    "xmsa_clock": (4, 0.5, 1),
    "xmsa_tail": (30, 0.5, 3),
    "xmsa_x": (16, 1, 2),
    "xmsa_y": (16, 1, 2),
    "xmsa_nx": (2, 0.5, 1),
    "xmsa_ny": (2, 0.5, 1),
    "xmsa_px": (2, 0.5, 1),
    "xmsa_py": (2, 0.5, 1),
    "xmsa_pre_x": (1, 0.5, 1),
    "xmsa_pre_y": (1, 0.5, 1),
    "xmsa_pre_dx": (1, 0.5, 1),
    "xmsa_pre_dy": (1, 0.5, 1),
    "xmset_xn": (0.5, 0.5, 1),
    "xmset_xp": (1, 0.5, 1),
    "xmset_yn": (0.5, 0.5, 1),
    "xmset_yp": (1, 0.5, 1),
    "xmsr_qna": (0.5, 0.5, 1),
    "xmsr_qnb": (0.5, 0.5, 1),
    "xmsr_qnc": (0.5, 0.5, 1),
    "xmsr_qpa": (1, 0.5, 1),
    "xmsr_qpb": (1, 0.5, 1),
    "xmsr_qpc": (1, 0.5, 1),
    "xmsr_bna": (0.5, 0.5, 1),
    "xmsr_bnb": (0.5, 0.5, 1),
    "xmsr_bpa": (2, 0.5, 1),
    "xmsr_bpb": (2, 0.5, 1),
    "xmdec_n": (0.5, 0.5, 1),
    "xmdec_p": (1, 0.5, 1),

    # blanking
    "xmslow_na1": (0.5, 0.5, 1),
    "xmslow_pa1": (1, 0.5, 1),
    "xrslow_a": (0.35, 52),
    "xcslow_a": (14, 14),
    "xmslow_na2": (0.5, 0.5, 1),
    "xmslow_pa2": (1, 0.5, 1),
    "xmslow_na3": (0.5, 0.5, 1),
    "xmslow_pa3": (1, 0.5, 1),
    "xmslow_nb1": (0.5, 0.5, 1),
    "xmslow_pb1": (1, 0.5, 1),
    "xrslow_b": (0.35, 52),
    "xcslow_b": (14, 14),
    "xmslow_nb2": (0.5, 0.5, 1),
    "xmslow_pb2": (1, 0.5, 1),
    "xmslow_nb3": (0.5, 0.5, 1),
    "xmslow_pb3": (1, 0.5, 1),
    "xmblank_na1": (0.5, 0.5, 1),
    "xmblank_na2": (0.5, 0.5, 1),
    "xmblank_nb1": (0.5, 0.5, 1),
    "xmblank_nb2": (0.5, 0.5, 1),
    "xmblank_pa1": (1, 0.5, 1),
    "xmblank_pa2": (1, 0.5, 1),
    "xmblank_pb1": (1, 0.5, 1),
    "xmblank_pb2": (1, 0.5, 1),
    "xmblank_n": (0.5, 0.5, 1),
    "xmblank_p": (1, 0.5, 1),
    "xmdir_nc": (0.5, 0.5, 1),
    "xmdir_pc": (1, 0.5, 1),
    "xmcro_nc": (0.5, 0.5, 1),
    "xmcro_pc": (1, 0.5, 1),
    "xmshort": (0.42, 0.5, 1),
}

# ref_p as two fingers, so that no finger is taller than the preamplifier's
FOLD = {"xmref_p": 2}

PORTS = "vdd vss sp sn chop integrate latch trim_on decision nbias pbias"

# logic devices: drain, gate, source
LOGIC = {
    "xmon_n1": ("on_b", "trim_on", "vss"),
    "xmon_p1": ("on_b", "trim_on", "vdd"),
    "xmon_n2": ("on", "on_b", "vss"),
    "xmon_p2": ("on", "on_b", "vdd"),
    "xmchop_n1": ("chop_b", "chop", "vss"),
    "xmchop_p1": ("chop_b", "chop", "vdd"),
    "xmchop_n2": ("chop_buf", "chop_b", "vss"),
    "xmchop_p2": ("chop_buf", "chop_b", "vdd"),
    "xmint_n1": ("integrate_b", "integrate", "vss"),
    "xmint_p1": ("integrate_b", "integrate", "vdd"),
    "xmint_n2": ("integrate_buf", "integrate_b", "vss"),
    "xmint_p2": ("integrate_buf", "integrate_b", "vdd"),
    "xmlatch_n1": ("latch_b", "latch", "vss"),
    "xmlatch_p1": ("latch_b", "latch", "vdd"),
    "xmlatch_n2": ("latch_buf", "latch_b", "vss"),
    "xmlatch_p2": ("latch_buf", "latch_b", "vdd"),
    "xmsense_na": ("sense_b", "on", "sense_s"),
    "xmsense_nb": ("sense_s", "integrate_buf", "vss"),
    "xmsense_pa": ("sense_b", "on", "vdd"),
    "xmsense_pb": ("sense_b", "integrate_buf", "vdd"),
    "xmsense_n": ("sense", "sense_b", "vss"),
    "xmsense_p": ("sense", "sense_b", "vdd"),
    "xmlate_n1": ("late_b", "sense", "vss"),
    "xmlate_p1": ("late_b", "sense", "vdd"),
    "xmlate_n2": ("late", "late_b", "vss"),
    "xmlate_p2": ("late", "late_b", "vdd"),
    "xmconnect_na": ("connect_b", "sense", "connect_s"),
    "xmconnect_nb": ("connect_s", "late", "vss"),
    "xmconnect_pa": ("connect_b", "sense", "vdd"),
    "xmconnect_pb": ("connect_b", "late", "vdd"),
    "xmconnect_n": ("connect", "connect_b", "vss"),
    "xmconnect_p": ("connect", "connect_b", "vdd"),
    "xmzero_na": ("zero", "sense", "vss"),
    "xmzero_nb": ("zero", "late", "vss"),
    "xmzero_pa": ("zero_s", "sense", "vdd"),
    "xmzero_pb": ("zero", "late", "zero_s"),
    "xmzero_n": ("zero_b", "zero", "vss"),
    "xmzero_p": ("zero_b", "zero", "vdd"),
    "xmreset_na": ("reset_b", "zero", "reset_s"),
    "xmreset_nb": ("reset_s", "latch_b", "vss"),
    "xmreset_pa": ("reset_b", "zero", "vdd"),
    "xmreset_pb": ("reset_b", "latch_b", "vdd"),
    "xmreset_n": ("reset", "reset_b", "vss"),
    "xmreset_p": ("reset", "reset_b", "vdd"),
    "xmdraw_na": ("direct_raw", "chop_buf", "vss"),
    "xmdraw_nb": ("direct_raw", "crossed_late", "vss"),
    "xmdraw_pa": ("direct_s", "chop_buf", "vdd"),
    "xmdraw_pb": ("direct_raw", "crossed_late", "direct_s"),
    "xmdmid_n": ("direct_mid", "direct_raw", "vss"),
    "xmdmid_p": ("direct_mid", "direct_raw", "vdd"),
    "xmdlate_n": ("direct_late", "direct_mid", "vss"),
    "xmdlate_p": ("direct_late", "direct_mid", "vdd"),
    "xmxraw_na": ("crossed_raw", "chop_b", "vss"),
    "xmxraw_nb": ("crossed_raw", "direct_late", "vss"),
    "xmxraw_pa": ("crossed_s", "chop_b", "vdd"),
    "xmxraw_pb": ("crossed_raw", "direct_late", "crossed_s"),
    "xmxmid_n": ("crossed_mid", "crossed_raw", "vss"),
    "xmxmid_p": ("crossed_mid", "crossed_raw", "vdd"),
    "xmxlate_n": ("crossed_late", "crossed_mid", "vss"),
    "xmxlate_p": ("crossed_late", "crossed_mid", "vdd"),
    "xmdir_na": ("direct_b", "connect", "direct_ns"),
    "xmdir_nb": ("direct_ns", "direct_late", "direct_nt"),
    "xmdir_nc": ("direct_nt", "blank_b", "vss"),
    "xmdir_pa": ("direct_b", "connect", "vdd"),
    "xmdir_pb": ("direct_b", "direct_late", "vdd"),
    "xmdir_pc": ("direct_b", "blank_b", "vdd"),
    "xmdir_n": ("direct", "direct_b", "vss"),
    "xmdir_p": ("direct", "direct_b", "vdd"),
    "xmcro_na": ("crossed_b", "connect", "crossed_ns"),
    "xmcro_nb": ("crossed_ns", "crossed_late", "crossed_nt"),
    "xmcro_nc": ("crossed_nt", "blank_b", "vss"),
    "xmcro_pa": ("crossed_b", "connect", "vdd"),
    "xmcro_pb": ("crossed_b", "crossed_late", "vdd"),
    "xmcro_pc": ("crossed_b", "blank_b", "vdd"),
    "xmcro_n": ("crossed", "crossed_b", "vss"),
    "xmcro_p": ("crossed", "crossed_b", "vdd"),
    "xmdin_na": ("direct_in_b", "direct_late", "direct_in_s"),
    "xmdin_nb": ("direct_in_s", "on", "vss"),
    "xmdin_pa": ("direct_in_b", "direct_late", "vdd"),
    "xmdin_pb": ("direct_in_b", "on", "vdd"),
    "xmdin_n": ("direct_in", "direct_in_b", "vss"),
    "xmdin_p": ("direct_in", "direct_in_b", "vdd"),
    "xmxin_na": ("crossed_in_b", "crossed_late", "crossed_in_s"),
    "xmxin_nb": ("crossed_in_s", "on", "vss"),
    "xmxin_pa": ("crossed_in_b", "crossed_late", "vdd"),
    "xmxin_pb": ("crossed_in_b", "on", "vdd"),
    "xmxin_n": ("crossed_in", "crossed_in_b", "vss"),
    "xmxin_p": ("crossed_in", "crossed_in_b", "vdd"),
    "xmsr_qna": ("held", "set_y", "vss"),
    "xmsr_qnb": ("held", "held_b", "vss"),
    "xmsr_qnc": ("held", "on_b", "vss"),
    "xmsr_qpa": ("held_s1", "set_y", "vdd"),
    "xmsr_qpb": ("held_s2", "held_b", "held_s1"),
    "xmsr_qpc": ("held", "on_b", "held_s2"),
    "xmsr_bna": ("held_b", "set_x", "vss"),
    "xmsr_bnb": ("held_b", "held", "vss"),
    "xmsr_bpa": ("held_s3", "set_x", "vdd"),
    "xmsr_bpb": ("held_b", "held", "held_s3"),
    "xmdec_n": ("decision", "held_b", "vss"),
    "xmdec_p": ("decision", "held_b", "vdd"),
    "xmslow_na1": ("delay_a", "chop_buf", "vss"),
    "xmslow_pa1": ("delay_a", "chop_buf", "vdd"),
    "xmslow_na2": ("ramp_a_b", "ramp_a", "vss"),
    "xmslow_pa2": ("ramp_a_b", "ramp_a", "vdd"),
    "xmslow_na3": ("slow_a", "ramp_a_b", "vss"),
    "xmslow_pa3": ("slow_a", "ramp_a_b", "vdd"),
    "xmslow_nb1": ("delay_b", "chop_b", "vss"),
    "xmslow_pb1": ("delay_b", "chop_b", "vdd"),
    "xmslow_nb2": ("ramp_b_b", "ramp_b", "vss"),
    "xmslow_pb2": ("ramp_b_b", "ramp_b", "vdd"),
    "xmslow_nb3": ("slow_b", "ramp_b_b", "vss"),
    "xmslow_pb3": ("slow_b", "ramp_b_b", "vdd"),
    "xmblank_na1": ("blank_b", "chop", "blank_s1"),
    "xmblank_na2": ("blank_s1", "slow_a", "vss"),
    "xmblank_nb1": ("blank_b", "chop_b", "blank_s2"),
    "xmblank_nb2": ("blank_s2", "slow_b", "vss"),
    "xmblank_pa1": ("blank_s3", "chop", "vdd"),
    "xmblank_pa2": ("blank_s3", "slow_a", "vdd"),
    "xmblank_pb1": ("blank_b", "chop_b", "blank_s3"),
    "xmblank_pb2": ("blank_b", "slow_b", "blank_s3"),
    "xmblank_n": ("blank", "blank_b", "vss"),
    "xmblank_p": ("blank", "blank_b", "vdd"),
}

# logic rows, each gate's nmos and pmos in the same order in rows of their own
BUFFERS = ["on", "chop", "int", "latch", "sense", "late", "connect", "zero", "reset"]
PHASES = ["draw", "dmid", "dlate", "xraw", "xmid", "xlate", "dir", "cro", "din", "xin"]
BLANKING = ["slow", "blank"]

# the two halves of the sense path: left net, its mirror image on the right
HALVES = [("d", "c"), ("pair_d", "pair_c"), ("gate_a", "gate_b"), ("hold_d", "hold_c"), ("x", "y"),
          ("load_d", "load_c"), ("sa_dx", "sa_dy"), ("out_x", "out_y"), ("set_x", "set_y"), ("a", "b"),
          ("sp", "sn"), ("ramp_a", "ramp_b"), ("delay_a", "delay_b")]

# lines that switch both halves, with a trunk on each side so that both halves see the same wire
SHARED = ["direct_in", "crossed_in", "direct", "crossed", "direct_b", "crossed_b", "zero", "zero_b", "reset",
          "reset_b", "blank", "latch_buf", "on", "on_b", "vr", "vcas", "pload", "tail", "nref"]


def segment(cell, row, kind, x0, y0, width, length, blocks, used, upper):
    """mos_segment of draw_core with gate contacts in the middle of each gate group; upper takes
    the finger right of the centre, which mirrors the contacts of a segment drawn with lower"""
    stripes, gates, owners = blocks_to_stripes(blocks)
    count = len(gates)
    pitch = SD + length
    x1 = x0 + (count + 1) * SD + count * length
    y1 = y0 + width
    for owner in owners:
        used[owner] = used.get(owner, 0) + 1

    cell.box(DIFF, x0, y0, x1, y1)
    implant = NSDM if kind == "n" else PSDM
    cell.box(implant, x0 - 125, y0 - 125, x1 + 125, y1 + 125)

    for i, net in enumerate(stripes):
        sx = x0 + i * pitch
        cell.cuts(LICON, 170, 170, sx + 60, y0 + 60, sx + 230, y1 - 60)
        cell.box(LI, sx + 60, y0 - 30, sx + 230, y1 + 30)
        cell.cuts(MCON, 170, 190, sx + 60, y0 + 60, sx + 230, y1 - 60)
        row.pins.append(Pin(sx + 145, y0, net))

    strap_y = y1 + STRAP_GAP
    for j in range(count):
        gx = x0 + SD + j * pitch
        cell.box(POLY, gx, y0 - 130, gx + length, strap_y + STRAP)
    groups = []
    for j, net in enumerate(gates):
        if groups and groups[-1][2] == net and groups[-1][1] == j - 1:
            groups[-1][1] = j
        else:
            groups.append([j, j, net])
    if length < 500:
        raise ValueError("gate contacts between the stripes need a gate of at least 0.5 um")
    for first, last, net in groups:
        gx0 = x0 + SD + first * pitch
        gx1 = x0 + SD + last * pitch + length
        middle = (first + last + (1 if upper else 0)) // 2
        cx = x0 + SD + middle * pitch + length // 2
        cell.box(POLY, gx0, strap_y, gx1, strap_y + STRAP)
        cell.box(POLY, cx - 165, strap_y, cx + 165, strap_y + STRAP)
        cy = strap_y + STRAP // 2
        cell.box(LICON, cx - 85, cy - 85, cx + 85, cy + 85)
        cell.box(NPC, cx - 185, cy - 185, cx + 185, cy + 185)
        cell.box(LI, cx - 165, cy - 165, cx + 165, cy + 165)
        cell.box(MCON, cx - 85, cy - 85, cx + 85, cy + 85)
        row.pins.append(Pin(cx, cy - 145, net))
    return x1, strap_y + STRAP


class Plan(Floorplan):
    def row(self, kind, segments, first=(), alias=None):
        """segments are (blocks, flags): "upper" for a right half drawn as the mirror image of
        its left half, "lvt" for a low threshold segment; first names the nets of the lowest
        tracks and alias renames nets of this row's channel, which links then join"""
        tie = "vss" if kind == "n" else "vdd"
        cell = self.cell
        y = self.y
        row = Row()
        shapes = []
        for blocks, flags in segments:
            names = [b[0] for b in blocks if b[0] != "dummy"]
            width, length = self.finger(names[0])
            for name in names:
                if self.finger(name) != (width, length):
                    raise ValueError(f"{name} does not match its segment")
            count = sum(b[1] for b in blocks)
            shapes.append((blocks, flags, width, length, (count + 1) * SD + count * length))
        total = sum(shape[4] for shape in shapes) + SEGMENT_GAP * (len(shapes) - 1)
        x = -half(total)
        x_start = x
        device_y = y + 410 + 400
        top = device_y
        for blocks, flags, width, length, span in shapes:
            x1, strap_top = segment(cell, row, kind, x, device_y, width, length, blocks, self.used,
                                    "upper" in flags)
            if "lvt" in flags:
                cell.box(LVTN, x - 400, device_y - 330, x1 + 400, strap_top + 200)
            top = max(top, strap_top)
            x = x1 + SEGMENT_GAP
        x_end = x - SEGMENT_GAP
        tap_strip(cell, kind, x_start, x_end, y, tie, row)
        self.rails.extend(row.rails)
        # toggling lines lowest, then the halves in pairs, so that both halves cross the same tracks
        order = list(first) + [net for pair in HALVES for net in pair]
        rank = {}
        for net in order:
            rank.setdefault(net, len(rank))
        pins = sorted(row.pins, key=lambda pin: rank.get(pin.net, len(rank)))
        for pin in pins:
            pin.net = (alias or {}).get(pin.net, pin.net)
        channel_y = top + 600
        count = self.channel(channel_y, pins)
        self.x_min = min(self.x_min, x_start)
        self.x_max = max(self.x_max, x_end)
        self.y = channel_y + (count - 1) * TRACK_PITCH + ROW_GAP

    def finish(self):
        finish(self, self.x_min - 1000, self.x_max + 1000)
        check_used(self.sizes, self.used, self.fold)
        return self.cell

    def well(self, rows):
        """pmos rows in one well on vdd"""
        y0 = self.y
        for segments, first, *alias in rows:
            self.row("p", segments, first=first, alias=alias[0] if alias else None)
        self.cell.box(NWELL, self.x_min - 800, y0 - 400, self.x_max + 800, self.y - ROW_GAP + 200)

    def resistors(self, lower, upper, pitch=1600):
        """long resistors lying along x, stacked and centred, each (length, left net, right net).
        lower units reach a channel below, upper units one above, so that a stub crosses only the
        body of a longer unit and never a head"""
        cell = self.cell
        width = nm(0.35)
        units = [(unit, False) for unit in lower] + [(unit, True) for unit in upper]
        # a stub stands 1 um inside its head, so the unit above must end 1.3 um further in on each side
        for group in (lower, upper):
            lengths = [nm(unit[0]) for unit in group]
            if any(upper_length > lower_length - 2700 for lower_length, upper_length in zip(lengths, lengths[1:])):
                raise ValueError("every resistor must be 2.7 um shorter than the one below it in its group")
        below_nets = {net for _, left, right in lower for net in (left, right)}
        below_y = self.y + (len(below_nets) - 1) * TRACK_PITCH
        y = self.y + len(below_nets) * TRACK_PITCH + 800
        row = Row()
        x_low, x_high = 0, 0
        for i, ((length, left, right), up) in enumerate(units):
            body = nm(length)
            cy = y + i * pitch
            x0 = -half(body)
            x1 = x0 + body
            edge = width // 2
            cell.box(POLY, x0 - 2080, cy - edge, x1 + 2080, cy + edge)
            cell.box(POLYRES, x0, cy - edge, x1, cy + edge)
            for net, (end_low, end_high) in ((left, (x0 - 2000, x0)), (right, (x1, x1 + 2000))):
                cell.box(LICON, end_low, cy - 95, end_high, cy + 95)
                cell.box(LI, end_low - 80, cy - edge, end_high + 80, cy + edge)
                cell.cuts(MCON, 170, 190, end_low, cy - 85, end_high, cy + 85)
                cell.box(M1, end_low - 55, cy - 125, end_high + 50, cy + 125)
                pin = Pin((end_low + end_high) // 2, cy, net, up=up)
                (row.pins if up else row.pins_below).append(pin)
            x_low, x_high = min(x_low, x0 - 2080), max(x_high, x1 + 2080)
        low, high = y - width // 2, y + (len(units) - 1) * pitch + width // 2
        cell.box(PSDM, x_low - 110, low - 110, x_high + 110, high + 110)
        cell.box(NPC, x_low - 95, low - 95, x_high + 95, high + 95)
        cell.box(RPM, x_low - 290, low - 200, x_high + 290, high + 200)
        self.channel(below_y, row.pins_below, up=False)
        channel_y = high + 800
        count = self.channel(channel_y, row.pins)
        self.y = channel_y + (count - 1) * TRACK_PITCH + ROW_GAP


def mirror(blocks, names):
    """the right half of a mirrored pair of segments: blocks reversed, nets and devices swapped"""
    nets = {}
    for left, right in HALVES:
        nets[left], nets[right] = right, left
    swapped = []
    for device, count, source, drain, gate in reversed(blocks):
        if count % 2:
            source, drain = drain, source
        swapped.append((names.get(device, device), count, nets.get(source, source),
                        nets.get(drain, drain), nets.get(gate, gate)))
    return swapped


def chains(plan, names, limit=8):
    """logic devices in segments of one finger size, each a run of devices that share their
    diffusion ends"""
    groups = {}
    for name in names:
        groups.setdefault(plan.finger(name), []).append(name)
    segments = []
    for members in groups.values():
        left = list(members)
        while left:
            name = left.pop(0)
            drain, gate, source = LOGIC[name]

            def sharing(net):
                return sum(net in (LOGIC[other][0], LOGIC[other][2]) for other in left)

            # run on from the end that more of the remaining devices share
            if sharing(drain) > sharing(source):
                source, drain = drain, source
            blocks = [(name, 1, source, drain, gate)]
            end = drain
            while len(blocks) < limit:
                follow = [other for other in left if end in (LOGIC[other][0], LOGIC[other][2])]
                if not follow:
                    break
                other = follow[0]
                left.remove(other)
                d, g, s = LOGIC[other]
                if s != end:
                    s, d = d, s
                blocks.append((other, 1, s, d, g))
                end = d
            segments.append((blocks, ()))
    return segments


def logic_names(plan, prefixes, kind):
    """the logic devices of the given stems not drawn yet"""
    names = []
    for prefix in prefixes:
        for name in LOGIC:
            stem, _, part = name[2:].rpartition("_")
            if stem == prefix and kind in part[:2] and name not in plan.used:
                names.append(name)
    return names


def draw_trim_sense(layout):
    plan = Plan(layout, "trim_sense", SIZES, PORTS, FOLD)
    device = plan.device

    # input chopper: the halves are mirror images, so that both phases inject alike into a and b
    keep = [device("xmkeep_a", "sp", "a", "on_b")]
    iso = [device("xmiso_a", "gate_a", "a", "on")]
    chop = [device("xmin_na", "a", "sn", "crossed_in"), device("xmin_pa", "a", "sp", "direct_in")]
    swap = {"xmkeep_a": "xmkeep_b", "xmiso_a": "xmiso_b", "xmin_na": "xmin_pb", "xmin_pa": "xmin_nb"}
    plan.row("n", [(keep, ()), (iso, ()), (chop, ()),
                   (mirror(chop, swap), ("upper",)), (mirror(iso, swap), ("upper",)),
                   (mirror(keep, swap), ("upper",))], first=["direct_in", "crossed_in", "on_b", "on"])

    # preamplifier pair common-centroid with a dummy at each end, cascodes outside
    if plan.count("xmpair_a") != plan.count("xmpair_b") or plan.count("xmpair_a") % 2:
        raise ValueError("the pair needs equal devices of an even finger count")
    dummy = ("dummy", 1, "tail", "tail", "tail")
    order = centroid_order(plan.count("xmpair_a") // 2)
    pair = [dummy] + interleaved("xmpair_a", "xmpair_b", "tail", "pair_d", "pair_c", "gate_a", "gate_b",
                                 order) + [dummy]
    cascode = [device("xmcas_d", "pair_d", "d", "vcas")]
    pair_channel = len(plan.channels)
    plan.row("n", [(cascode, ()), (pair, ()), (mirror(cascode, {"xmcas_d": "xmcas_c"}), ("upper",))])

    # auto-zero sinks with outer dummies, their switches and hold discharge, the c to d short between
    # the halves
    sink = [("dummy", 1, "vss", "vss", "vss"), device("xmaz_d", "vss", "d", "hold_d")]
    switch = [device("xmazs_dn", "hold_d", "d", "zero")]
    discharge = [device("xmoff_hold_d", "vss", "hold_d", "on_b")]
    swap = {"xmaz_d": "xmaz_c", "xmazs_dn": "xmazs_cn", "xmoff_hold_d": "xmoff_hold_c"}
    short = [device("xmshort", "d", "c", "blank")]
    plan.row("n", [(discharge, ()), (switch, ()), (sink, ()), (short, ("lvt",)),
                   (mirror(sink, swap), ("upper",)), (mirror(switch, swap), ("upper",)),
                   (mirror(discharge, swap), ("upper",))], first=["zero", "blank", "on_b"],
             alias={"d": "d@1", "c": "c@1"})

    # output chopper halves mirrored about the integrator reset, which is its own mirror image
    out_n = [device("xmout_dxn", "x", "d", "crossed"), device("xmout_dyn", "d", "y", "direct")]
    swap = {"xmout_dxn": "xmout_cyn", "xmout_dyn": "xmout_cxn"}
    reset_n = [device("xmrst_xn", "vr", "x", "reset"), device("xmrst_n", "x", "y", "reset"),
               device("xmrst_yn", "y", "vr", "reset")]
    output_channel = len(plan.channels)
    plan.row("n", [(out_n, ()), (reset_n, ()), (mirror(out_n, swap), ("upper",))],
             first=["direct", "crossed", "reset", "vr"], alias={"d": "d@2", "c": "c@2"})

    # pmos of the output chopper and auto-zero switches, and the loads common-centroid, d c c d
    out_p = [device("xmout_dxp", "x", "d", "crossed_b"), device("xmout_dyp", "d", "y", "direct_b")]
    reset_p = [device("xmrst_xp", "vr", "x", "reset_b"), device("xmrst_p", "x", "y", "reset_b"),
               device("xmrst_yp", "y", "vr", "reset_b")]
    switch_p = [device("xmazs_dp", "hold_d", "d", "zero_b")]
    swap = {"xmout_dxp": "xmout_cyp", "xmout_dyp": "xmout_cxp", "xmazs_dp": "xmazs_cp"}
    output = ([(switch_p, ()), (out_p, ()), (reset_p, ()), (mirror(out_p, swap), ("upper",)),
               (mirror(switch_p, swap), ("upper",))],
              ["direct_b", "crossed_b", "reset_b", "zero_b", "vr"], {"d": "d@3", "c": "c@3"})
    # each finger on a diffusion of its own, so that c and d carry the same drain area
    loads = ([([("xmload_d", 1, "load_d", "d", "pload")], ()),
              ([("xmload_c", 1, "load_c", "c", "pload")], ()),
              ([("xmload_c", 1, "c", "load_c", "pload")], ("upper",)),
              ([("xmload_d", 1, "d", "load_d", "pload")], ("upper",))], (), {"d": "d@4", "c": "c@4"})
    plan.well([output, loads])

    # bias nmos, latch tail, the latch clock's last inverter and the off switches
    bias_channel = len(plan.channels)
    plan.row("n", [
        ([device("xmref_n", "nref", "vss", "nref"), device("xmload_sink", "vss", "pload", "nref")], ()),
        ([device("xmsa_tail", "sa_source", "vss", "nref"), device("xmtail", "vss", "tail", "nref")], ()),
        ([device("xmsa_clock", "sa_source", "sa_tail", "latch_buf")], ()),
        ([device("xmlatch_n2", "vss", "latch_buf", "latch_b")], ()),
        ([device("xmrep_n", "vr", "vss", "vr")], ()),
        ([device("xmvcas_n", "tail", "vcas", "vcas")], ()),
        ([device("xmoff_vcas", "vcas", "vss", "on_b"), device("xmoff_nref", "vss", "nref", "on_b")], ()),
    ])

    # latch input pair with dummies, cross-coupled nmos, the equal set inverters and the set-reset
    # latch at the row ends, the set_x side left and the set_y side right. the pair stands side by
    # side rather than common-centroid, because two fingers each cannot interleave on one diffusion
    # without giving sa_dx twice the drain area of sa_dy; its offset counts only after the
    # integrator's gain
    dummy = ("dummy", 1, "sa_tail", "sa_tail", "sa_tail")
    latch_pair = [dummy] + interleaved("xmsa_x", "xmsa_y", "sa_tail", "sa_dx", "sa_dy", "x", "y", "ab") + [dummy]
    cross = [device("xmsa_nx", "out_x", "sa_dx", "out_y")]
    set_n = [device("xmset_xn", "set_x", "vss", "out_x")]
    swap = {"xmsa_nx": "xmsa_ny", "xmset_xn": "xmset_yn"}
    reset_side = [device("xmdec_n", "decision", "vss", "held_b"), device("xmsr_bna", "vss", "held_b", "set_x"),
                  device("xmsr_bnb", "held_b", "vss", "held")]
    set_side = [device("xmsr_qnb", "vss", "held", "held_b"), device("xmsr_qna", "held", "vss", "set_y"),
                device("xmsr_qnc", "vss", "held", "on_b")]
    # the two latch outputs take the first and last of these tracks, because tracks side by side
    # would join them by a few fF, which slows the regeneration
    spread = ["out_x", "sa_dx", "set_x", "held_b", "on_b", "held", "set_y", "sa_dy", "out_y"]
    latch_channel = len(plan.channels)
    plan.row("n", [(reset_side, ()), (set_n, ()), (cross, ()), (latch_pair, ()), (mirror(cross, swap), ("upper",)),
                   (mirror(set_n, swap), ("upper",)), (set_side, ())], first=spread, alias={"sa_tail": "sa_tail@1"})

    # the latch pmos right above its nmos, joined by short links in place of trunks, because the
    # latch regenerates from a 30 uA tail and every fF on its nodes delays the decision
    precharge = [device("xmset_xp", "set_x", "vdd", "out_x"), device("xmsa_pre_dx", "vdd", "sa_dx", "latch_buf")]
    precharge_out = [device("xmsa_pre_x", "out_x", "vdd", "latch_buf")]
    cross_p = [device("xmsa_px", "vdd", "out_x", "out_y")]
    swap = {"xmset_xp": "xmset_yp", "xmsa_pre_dx": "xmsa_pre_dy", "xmsa_pre_x": "xmsa_pre_y",
            "xmsa_px": "xmsa_py"}
    decision_p = [device("xmdec_p", "decision", "vdd", "held_b")]
    reset_side = [device("xmsr_bpa", "vdd", "held_s3", "set_x"), device("xmsr_bpb", "held_s3", "held_b", "held")]
    set_side = [device("xmsr_qpa", "vdd", "held_s1", "set_y"), device("xmsr_qpb", "held_s1", "held_s2", "held_b"),
                device("xmsr_qpc", "held_s2", "held", "on_b")]
    joined = ("out_x", "out_y", "sa_dx", "sa_dy", "set_x", "set_y", "held", "held_b")
    latch = ([(decision_p, ()), (reset_side, ()), (precharge, ()), (precharge_out, ()), (cross_p, ()),
              (mirror(cross_p, swap), ("upper",)), (mirror(precharge_out, swap), ("upper",)),
              (mirror(precharge, swap), ("upper",)), (set_side, ())],
             ["latch_buf"] + spread, {net: net + "@1" for net in joined})
    bias = ([
        ([device("xmref_p", "vdd", "ref_p", "pbias")], ()),
        ([device("xmref_on", "ref_p", "nref", "on_b")], ()),
        ([device("xmload_diode", "vdd_diode", "pload", "pload")], ()),
        ([device("xmvcas_p", "vdd_vcas", "vcas", "pload")], ()),
        ([device("xmrep_p", "vdd_rep", "vr", "pload")], ()),
        ([device("xmoff_pload", "vdd", "pload", "on")], ()),
        ([device("xmlatch_p2", "latch_buf", "vdd", "latch_b")], ()),
    ], ())
    plan.well([latch, bias])

    w, l = SIZES["xrload_c"]
    if SIZES["xrload_d"] != (w, l):
        raise ValueError("xrload_c and xrload_d must be equal")
    plan.resistor_row(nm(w), nm(l), [("vss", "vss"), ("vdd", "load_d"), ("vdd", "load_c"), ("vss", "vss")])

    # hold and integrating capacitors below the logic, so that no logic track crosses their trunks
    capacitors(plan, [("hold_d", "hold_c", "xchold_d", "xchold_c"), ("x", "y", "xcint_x", "xcint_y")])

    # logic in plain rows, each nmos row under the pmos row of the same gates
    for prefixes in (BUFFERS, PHASES, BLANKING):
        rows_n = pack(chains(plan, logic_names(plan, prefixes, "n")))
        rows_p = pack(chains(plan, logic_names(plan, prefixes, "p")))
        for k in range(max(len(rows_n), len(rows_p))):
            if k < len(rows_n):
                plan.row("n", rows_n[k])
            if k < len(rows_p):
                plan.well([(rows_p[k], ())])

    # bias and delay resistors, the two delays side by side, and the delay capacitors
    if SIZES["xrslow_a"] != SIZES["xrslow_b"]:
        raise ValueError("xrslow_a and xrslow_b must be equal")
    # they lie along x under the trunks, which are on met3, rather than stand 55 um tall
    plan.resistors([(SIZES["xrvcas"][1], "vdd", "vdd_vcas"), (SIZES["xrslow_a"][1], "delay_a", "ramp_a")],
                   [(SIZES["xrslow_b"][1], "delay_b", "ramp_b"), (SIZES["xrrep"][1], "vdd", "vdd_rep"),
                    (SIZES["xrload_diode"][1], "vdd", "vdd_diode")])
    for name in ("xrload_c", "xrload_d", "xrvcas", "xrslow_a", "xrslow_b", "xrrep", "xrload_diode"):
        plan.used[name] = 1
    capacitors(plan, [("ramp_a", "ramp_b", "xcslow_a", "xcslow_b")])

    # sp and sn leave at the bottom edge straight from the input chopper, because every fF on them
    # loads the driver's summing nodes; they take no trunk
    plan.ports = [net for net in plan.ports if net not in ("sp", "sn")]
    trunks(plan)
    missing = [name for name in SIZES if name not in plan.used]
    if missing:
        raise ValueError(f"not drawn: {' '.join(missing)}")
    cell = plan.finish()
    summing_pins(plan)
    links(plan, [latch_channel, latch_channel + 1], ["out_x", "sa_dx", "set_x", "held_b"],
          ["out_y", "sa_dy", "set_y", "held"])
    links(plan, [bias_channel, latch_channel], ["sa_tail"], [])
    channels = [pair_channel, pair_channel + 1, output_channel, output_channel + 1, output_channel + 2]
    links(plan, channels, ["d"], ["c"])
    return cell


def track_y(plan, index, net):
    y, pins, up = plan.channels[index]
    nets = []
    for pin in pins:
        if pin.net not in nets:
            nets.append(pin.net)
    return y + nets.index(net) * TRACK_PITCH, [pin.x for pin in pins if pin.net == net]


def links(plan, channels, left, right):
    """met3 links through a net's tracks in the channels given, renamed NET@k in the k-th after the
    first, just outside the outermost pin of the net, the right half mirroring the left"""
    cell = plan.cell
    x = None
    for net in left:
        names = [net] + [f"{net}@{k}" for k in range(1, len(channels))]
        xs = []
        for index, name in zip(channels, names):
            xs += track_y(plan, index, name)[1]
        edge = min(xs) - 700
        x = edge if x is None else min(edge, x - 1000)
        for side, base in ((1, net), (-1, right[left.index(net)] if right else None)):
            if base is None:
                continue
            column = x * side
            ys = []
            for k, index in enumerate(channels):
                name = base if k == 0 else f"{base}@{k}"
                ty, pins_x = track_y(plan, index, name)
                cell.box(M2, min(pins_x + [column]) - 200, ty - 150, max(pins_x + [column]) + 200, ty + 150)
                cell.via2(column, ty)
                ys.append(ty)
            cell.box(M3, column - 150, min(ys) - 170, column + 150, max(ys) + 170)


def capacitors(plan, pairs):
    """mim pairs mirrored about the centre, each pair in a band of its own"""
    for left, right, name_left, name_right in pairs:
        w, l = SIZES[name_left]
        if SIZES[name_right] != (w, l):
            raise ValueError(f"{name_left} and {name_right} must be equal")
        y = plan.y + 1000
        plan.mim(-3000 - nm(w), y, w, l, left, "vss", "left")
        plan.mim(3000, y, w, l, right, "vss", "right")
        plan.y = y + nm(l) + 1500
        plan.used[name_left] = plan.used[name_right] = 1


def pack(segments, limit=60000):
    """segments into rows of at most limit wide"""
    rows = [[]]
    width = 0
    for blocks, flags in segments:
        count = sum(block[1] for block in blocks)
        length = nm(SIZES[blocks[0][0]][1])
        span = (count + 1) * SD + count * length + SEGMENT_GAP
        if rows[-1] and width + span > limit:
            rows.append([])
            width = 0
        rows[-1].append((blocks, flags))
        width += span
    return rows


def summing_pins(plan):
    """met3 from the sp and sn tracks of the input chopper's channel down to the bottom edge, at
    mirror positions between the chopper's summing node stripe and its neighbour"""
    y, pins, up = plan.channels[0]
    nets = []
    for pin in pins:
        if pin.net not in nets:
            nets.append(pin.net)
    bottom = -295
    inner = {"sp": max(pin.x for pin in pins if pin.net == "sp" and pin.x < 0) + 395,
             "sn": min(pin.x for pin in pins if pin.net == "sn" and pin.x > 0) - 395}
    if inner["sp"] != -inner["sn"]:
        raise ValueError("sp and sn pins are not mirror images")
    for net, x in inner.items():
        ty = y + nets.index(net) * TRACK_PITCH
        plan.cell.via2(x, ty)
        plan.cell.box(M3, x - 200, bottom, x + 200, ty + 170)
        plan.cell.label(M3, x, bottom + 300, net)


def trunk_spans(plan):
    """the height each net's trunk will take, as finish reaches it"""
    reach = {}
    for y, pins, up in plan.channels:
        nets = []
        for pin in pins:
            if pin.net not in nets:
                nets.append(pin.net)
        sign = 1 if up else -1
        for k, net in enumerate(nets):
            reach.setdefault(net, []).append(y + sign * k * TRACK_PITCH)
    for y, net, x0, x1 in plan.rails + plan.end_rails:
        reach.setdefault(net, []).append(y)
    for y, x, net, side in plan.straps:
        reach.setdefault(net, []).append(y)
    spans = {net: (min(ys) - 500, max(ys) + 500) for net, ys in reach.items()}
    for net in plan.ports:
        spans.setdefault(net, (plan.y - 2500, plan.y - 1500))
    return spans


def finish(plan, x_left, x_right):
    """draw_core's finish, with trunks packed: a trunk takes the innermost place, in the given
    order, whose column is free over its own height, so that nets of disjoint rows share a column"""
    trunk_x = {}
    spans = trunk_spans(plan)
    for nets, edge, step in ((plan.left, x_left - 1000, -TRUNK_PITCH), (plan.right, x_right + 1000, TRUNK_PITCH)):
        columns = []
        for i, net in enumerate(nets):
            low, high = spans[net]
            if i == plan.inner:
                # the rest stand outside the sense path's block, which stays the same on both sides
                start = len(columns)
            for k, taken in enumerate(columns):
                if i >= plan.inner and k < start:
                    continue
                if all(high + 400 < other_low or low - 400 > other_high for other_low, other_high in taken):
                    taken.append((low, high))
                    break
            else:
                k = len(columns)
                columns.append([(low, high)])
            trunk_x.setdefault(net, []).append(edge + k * step)
    return route(plan, trunk_x)


def trunks(plan):
    """supplies innermost, then the sense path's halves mirrored, the shared lines on both sides,
    the rest on the side of their pins, and the ports outermost"""
    seen = {}
    for y, pins, up in plan.channels:
        for pin in pins:
            seen.setdefault(pin.net, set()).add(y)
    for y, x, net, side in plan.straps:
        seen.setdefault(net, set()).add(None)
    needed = [net for net, ys in seen.items() if len(ys) > 1] + [net for net in plan.ports if net not in seen]
    left = ["vss", "vdd"]
    right = ["vss", "vdd"]
    for a, b in HALVES:
        if a in needed and a not in plan.ports:
            left.append(a)
            right.append(b)
    for net in SHARED:
        left.append(net)
        right.append(net)
    plan.inner = len(left)
    placed = set(left) | set(right)
    rest = [net for net in needed if net not in placed and net not in plan.ports]
    for net in rest:
        xs = [pin.x for _, pins, _ in plan.channels for pin in pins if pin.net == net]
        side = left if sum(xs) < 0 and len(left) <= len(right) + 4 else right
        if side is right and len(right) > len(left) + 4:
            side = left
        side.append(net)
    for a, b in HALVES:
        if a in plan.ports:
            left.append(a)
            right.append(b)
    # the decision trunk stands on the side of its driver, because its track would otherwise run
    # across the whole latch row beside on_b
    for net in plan.ports:
        if net not in left and net not in right:
            xs = [pin.x for _, pins, _ in plan.channels for pin in pins if pin.net == net]
            if net == "decision":
                side = left if sum(xs) < 0 else right
            else:
                side = left if len(left) <= len(right) else right
            side.append(net)
    plan.left, plan.right = left, right


def main():
    write_cells((("trim_sense", draw_trim_sense),))


if __name__ == "__main__":
    main()
