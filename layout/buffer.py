# ============================================================================
# buffer.py               layout of the skavco clock buffer
# ============================================================================
import math
import os

import draw
from draw import ROOT, box, cuts, stack, label, mos, gate_bar, strip_via, ptap, ntap, mim, rhigh

GDS = os.path.join(ROOT, "build", "layout", "buffer_core.gds")
PNG = os.path.join(ROOT, "doc", "buffer_layout.png")
layout, top = draw.begin("buffer_core")

# ----------------------------------------------------------------------------
# Device sizes, as in spice/buffer.sp
# ----------------------------------------------------------------------------
# The first inverter and its header are drawn in four fingers, since two would
# not fit between the VDD12 rail and the gap. LVS merges them into the
# schematic's two.
L            = 0.13
CB_SIDE      = 5.75         # coupling MIM
CN_SIDE      = 1.9          # neutralising MIM
CM_SIDE      = 2.45         # matching MIM
CH_SIDE      = 2.6          # NOR header hold MIM
R_W          = 0.5
RF_L, RF_B   = 6.1, 5       # feedback, out1 to fb, folded
RT_L, RT_B   = 4.405, 7     # disabled bias, tie to tank, folded

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The tank's axis is the right edge, where the mirrored twin faces this cell.
# From the bottom up: the MIM band with the bias rhigh under the coupling MIM,
# the VDD12 rail, PMOS row, gap with the gates, NMOS row, VSS rail. The
# feedback rhigh stands at the right edge with its ends at the gap, beside the
# gate, fb and cross pins. The first inverter drives the NOR beside it, with
# its gate contact on the side away from out1.
# Those three pins end on the edge, so the analog top leaves a gap at the
# axis for the straps that cross them; the rails join straight across it.
NTAP_ROW    = (7.25, 8.25)
VDD_RAIL    = (7.3, 8.2)
P_TOP       = 11.6              # PMOS actives end here
N_BOTTOM    = 13.0              # NMOS actives start here
GAP_MID     = (P_TOP + N_BOTTOM) / 2
PTAP_ROW    = (15.85, 16.65)
VSS_RAIL    = (15.9, 16.6)
H           = PTAP_ROW[1]
HEAD_Y      = 10.5              # Metal2 link over the PMOS row
HEAD2_Y     = 9.85              # Metal2 link over the NOR and its header
DRAIN_Y     = P_TOP - 0.2       # Metal2 on the first inverter's PMOS drains
NOR_Y       = N_BOTTOM + 0.2    # Metal2 on the NOR's NMOS drains
FOOT_Y      = 14.3              # Metal2 link over the NMOS row
ENB_Y       = 14.2              # Metal3 tracks over the NMOS row
ACTIVE_Y    = 14.8
GATE_PIN_Y  = 12.5
CROSS_PIN_Y = 14.3
PIN_JOG_Y   = 15.4              # en and out on their way to the top edge

# left edge of each column, NMOS over PMOS, and the cell's width
X_E, X_A    = 1.1, 2.8          # enable inverters
X_H, X_M    = 4.25, 7.2         # header, matching switch over footer
X_4         = 8.65              # output inverter
X_3         = X_4 + 2.2
X_2B        = X_3 + 1.7         # NOR header and hold-down
X_2         = X_2B + 2.25       # NOR
X_1         = X_2 + 1.66        # first inverter
X_T         = X_1 + 3.75        # tie switch, under the gate wire
W           = round(X_1 + 7.47, 2)  # n-well 0.42 um clear of the feedback rhigh

# pins on the top edge, at their distances from the axis
EN_PIN_X    = W - 21.35
OUT_PIN_X   = W - 17.09

XCB_X       = W - 11.33         # coupling MIM's plate, left edge
XCM_X       = XCB_X - 5.75      # matching MIM's plate, left edge

def pmos(w, ng, x):
    return mos("pmos", w, L, ng, x, P_TOP - w / ng)


def nmos(w, ng, x):
    return mos("nmos", w, L, ng, x, N_BOTTOM)


def gates(dev):
    active = dev.active()
    return sorted([g for g in dev.shapes["poly"] if g.height() > active.height()],
                  key=lambda b: b.left)


def mid(strip):
    return strip.center().x


def to_vdd(strip):
    box("m1", strip.left, VDD_RAIL[1] - 0.1, strip.right, strip.bottom + 0.01)


def to_vss(strip):
    box("m1", strip.left, strip.top - 0.01, strip.right, VSS_RAIL[0] + 0.1)


def p_via(strip):
    strip_via(strip, P_TOP - 0.4, P_TOP)


def n_via(strip):
    strip_via(strip, N_BOTTOM, N_BOTTOM + 0.4)


def drain_link(p_strip, n_strip):
    """Metal2 across the gap from a PMOS drain to the NMOS drain above it."""
    p_via(p_strip)
    n_via(n_strip)
    xp, xn = mid(p_strip), mid(n_strip)
    box("m2", min(xp, xn) - 0.13, P_TOP - 0.4, max(xp, xn) + 0.13, N_BOTTOM + 0.4)


def pad(x, y=GAP_MID):
    """Via1 with its Metal1 and Metal2 landings."""
    box("m1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("m2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def joined(p_dev, n_dev, pad_x):
    """Poly across the gap from a PMOS gate to the NMOS gate, contact and Via1 pad."""
    fingers = gates(p_dev) + gates(n_dev)
    left = min(g.center().x for g in fingers) - 0.22
    right = max(g.center().x for g in fingers) + 0.22
    box("poly", left, P_TOP + 0.10, right, N_BOTTOM - 0.10)
    near = min(fingers, key=lambda g: abs(g.center().x - pad_x)).center().x
    box("cont", near - 0.08, GAP_MID - 0.08, near + 0.08, GAP_MID + 0.08)
    box("m1", min(near, pad_x) - 0.15, GAP_MID - 0.15, max(near, pad_x) + 0.15, GAP_MID + 0.15)
    pad(pad_x)
    return pad_x


def hlink(x1, x2, y=GAP_MID, layer="m2", width=0.3):
    box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vlink(x, y1, y2, layer="m3", width=0.3):
    box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def via_stack(x, y, low, high, size=0.4):
    """Cuts from low to high on a pad at x, y; a narrow pad is drawn taller for its area."""
    tall = max(size, math.ceil(0.144 / size / 0.01) * 0.01)
    stack(x - size / 2, y - tall / 2, x + size / 2, y + tall / 2, low, high)


def plate_tab(cap, x, y):
    """TopMetal1 from a MIM's top plate to a Metal5 island at x, y, with one TopVia1."""
    plate = cap.shapes["tm1"][0]
    box("tm1", min(plate.center().x, x) - 0.82, min(plate.center().y, y) - 0.82,
        max(plate.center().x, x) + 0.82, max(plate.center().y, y) + 0.82)
    box("tv1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box("m5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)


# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------
ntap(0.4, NTAP_ROW[0], X_1 + 2.34, NTAP_ROW[1])
box("psd", X_E - 0.18, NTAP_ROW[1] + 0.05, X_1 + 2.52, P_TOP + 0.3)
box("nwell", 0.16, NTAP_ROW[0] - 0.24, X_1 + 2.65, P_TOP + 0.31)
ptap(0.4, PTAP_ROW[0], W - 0.4, PTAP_ROW[1])
for rail in (VDD_RAIL, VSS_RAIL):
    box("m1", 0.0, rail[0], W, rail[1])
    box("m2", 0.0, rail[0], W, rail[1])
cuts("v1", 0.19, 0.29, 0.4, VDD_RAIL[0] + 0.1, X_1 + 2.34, VDD_RAIL[1] - 0.1)
cuts("v1", 0.19, 0.29, 0.4, VSS_RAIL[0] + 0.1, W - 0.4, VSS_RAIL[1] - 0.1)

# ----------------------------------------------------------------------------
# Enable inverters, en to enb to active
# ----------------------------------------------------------------------------
mpe, mne = pmos(0.3, 1, X_E), nmos(0.15, 1, X_E)
en_x = joined(mpe, mne, X_E - 0.45)
to_vdd(mpe.strips()[0])
to_vss(mne.strips()[0])
drain_link(mpe.strips()[1], mne.strips()[1])
enb_x = mid(mpe.strips()[1])

mpa, mna = pmos(0.3, 1, X_A), nmos(0.15, 1, X_A)
enb_pad = joined(mpa, mna, X_A - 0.45)
hlink(enb_x, enb_pad, width=0.5)
to_vdd(mpa.strips()[0])
to_vss(mna.strips()[0])
drain_link(mpa.strips()[1], mna.strips()[1])
active_x = mid(mpa.strips()[1])

# ----------------------------------------------------------------------------
# Header, matching switch and footer
# ----------------------------------------------------------------------------
mph = pmos(12.0, 4, X_H)
for s in mph.strips()[0::2]:
    to_vdd(s)
mph_bar = gate_bar(mph, "top")
mph_enb_x = gates(mph)[0].center().x

mpm, mnf = pmos(2.0, 1, X_M), nmos(2.0, 1, X_M)
active_pad = joined(mpm, mnf, X_M - 0.45)
to_vdd(mpm.strips()[0])
to_vss(mnf.strips()[0])
comp_x = mid(mpm.strips()[1])

# ----------------------------------------------------------------------------
# Output inverters and NOR, left to right
# ----------------------------------------------------------------------------
mp4, mn4 = pmos(4.0, 2, X_4), nmos(2.5, 1, X_4)
drive_pad = joined(mp4, mn4, X_4 + 1.32 + 0.4)
for s in mp4.strips()[0::2]:
    to_vdd(s)
to_vss(mn4.strips()[0])
drain_link(mp4.strips()[1], mn4.strips()[1])
out_x = mid(mp4.strips()[1])

mp3, mn3 = pmos(1.5, 1, X_3), nmos(1.0, 1, X_3)
nor_pad = joined(mp3, mn3, X_3 + 0.81 + 0.4)
to_vdd(mp3.strips()[1])
to_vss(mn3.strips()[1])
drain_link(mp3.strips()[0], mn3.strips()[0])
hlink(mid(mp3.strips()[0]), drive_pad, width=0.5)
drive_x = mid(mp3.strips()[0])

# NOR header and hold-down, both on enb
mph2, mno = pmos(4.2, 2, X_2B), nmos(0.3, 1, X_2B)
enb2_pad = joined(mph2, mno, X_2B + 1.32 + 0.4)
for s in mph2.strips()[0::2]:
    to_vdd(s)
to_vss(mno.strips()[0])

# The header's enb pad stands between the NOR and its header, so nor runs
# back to the output inverter over the NMOS drains instead of along the gap.
mp2, mn2 = pmos(2.1, 1, X_2), nmos(1.0, 1, X_2)
out1_pad = joined(mp2, mn2, X_2 + 0.81 + 0.4)
to_vss(mn2.strips()[1])
drain_link(mp2.strips()[0], mn2.strips()[0])
nor_x = mid(mn2.strips()[0])
n_via(mno.strips()[1])
hlink(nor_pad, nor_x, NOR_Y)
vlink(nor_pad, GAP_MID, NOR_Y, "m2")

# head2, from the header's drain to the NOR's source
head2_x = mid(mph2.strips()[1])
for s in (mph2.strips()[1], mp2.strips()[1]):
    strip_via(s, HEAD2_Y - 0.2, HEAD2_Y + 0.2)
hlink(head2_x, mid(mp2.strips()[1]), HEAD2_Y)

# ----------------------------------------------------------------------------
# First inverter, gate contact on the right, tie switch under the gate wire
# ----------------------------------------------------------------------------
mp1, mn1 = pmos(10.0, 4, X_1), nmos(6.67, 4, X_1)
gate_x = joined(mp1, mn1, X_1 + 2.34 + 0.4)
out1_strips = mp1.strips()[1::2]
for p_strip, n_strip in zip(out1_strips, mn1.strips()[1::2]):
    drain_link(p_strip, n_strip)
out1_x = mid(out1_strips[0])
hlink(out1_pad, out1_x)

mnt = nmos(0.15, 1, X_T)
mnt_bar = gate_bar(mnt, "top", 0.35, 0.0)
tie_strip = mnt.strips()[1]

# head, from the header's drains to the first inverter's sources
for s in mph.strips()[1::2] + mp1.strips()[0::2]:
    strip_via(s, HEAD_Y - 0.2, HEAD_Y + 0.2)
hlink(mid(mph.strips()[1]), mid(mp1.strips()[4]), HEAD_Y, width=0.4)

# foot, from the footer's drain to the first inverter's sources
foot_x = mid(mnf.strips()[1])
for s in [mnf.strips()[1]] + mn1.strips()[0::2]:
    strip_via(s, FOOT_Y - 0.2, FOOT_Y + 0.2)
hlink(foot_x, mid(mn1.strips()[4]), FOOT_Y, width=0.4)

# ----------------------------------------------------------------------------
# Feedback rhigh at the right edge, its ends at the gap
# ----------------------------------------------------------------------------
rf = rhigh(R_W, RF_L, W - 0.3, P_TOP - 0.05, rotation=180, bends=RF_B)
out1_end, fb_end = sorted(rf.strips(), key=lambda b: b.left)
for end in (out1_end, fb_end):
    y = end.center().y
    box("m1", end.left, y - 0.2, end.right, y + 0.2)
    box("v1", mid(end) - 0.095, y - 0.095, mid(end) + 0.095, y + 0.095)
FB_Y = fb_end.center().y
hlink(mid(fb_end), W - 0.2, FB_Y, width=0.4)

# out1 along the PMOS drains, below the gate contact, to the rhigh
hlink(out1_x, mid(out1_end), DRAIN_Y)
vlink(mid(out1_end), DRAIN_Y, FB_Y, "m2", 0.4)

# ----------------------------------------------------------------------------
# Coupling MIM, the bias rhigh under it, and the tank
# ----------------------------------------------------------------------------
cb = mim(CB_SIDE, XCB_X + 0.6, 0.6)
cb_plate = cb.shapes["tm1"][0]
rt = rhigh(R_W, RT_L, W - 10.46, 1.0, bends=RT_B)
tank_end, tie_end = sorted(rt.strips(), key=lambda b: b.left)

# tank, TopMetal2 from the left edge onto the coupling MIM's top plate
TANK_Y = (1.0, 3.0)
box("tm2", 0.0, TANK_Y[0], cb_plate.right, TANK_Y[1])
cuts("tv2", 0.9, 1.06, cb_plate.left + 0.5, TANK_Y[0] + 0.05, cb_plate.right - 0.5, TANK_Y[1] - 0.05)

# the bias rhigh's tank end comes out from under the MIM on Metal2 and rises
# beside it into the top plate
tx, ty = XCB_X - 0.55, 1.0
ty_end = tank_end.center().y
stack(tank_end.left, ty_end - 0.2, tank_end.right, ty_end + 0.2, "m1", "m2")
hlink(tx, mid(tank_end), ty_end, width=0.4)
vlink(tx, ty, ty_end, "m2", 0.4)
via_stack(tx, ty, "m2", "m5", 0.62)
box("tv1", tx - 0.21, ty - 0.21, tx + 0.21, ty + 0.21)
box("tm1", tx - 0.82, ty - 0.82, cb_plate.left + 1.7, ty + 0.82)

# ----------------------------------------------------------------------------
# Gate, from the first inverter down to the coupling MIM and out to its pin
# ----------------------------------------------------------------------------
via_stack(gate_x, GAP_MID, "m2", "m4")
hlink(gate_x, W - 0.15, GATE_PIN_Y, "m3")
box("m4", gate_x - 0.2, 6.65, gate_x + 0.2, GAP_MID)
via_stack(gate_x, 6.65, "m4", "m5")

# tie switch, drain on the gate pin's wire, source down to the bias rhigh
mnt_drain = mnt.strips()[0]
box("m1", mnt_drain.left, GATE_PIN_Y, mnt_drain.right, mnt_drain.top)
via_stack(mid(mnt_drain), GATE_PIN_Y, "m1", "m3")
tie_x = mid(tie_strip)
tie_y = tie_end.center().y
via_stack(tie_x, tie_strip.center().y, "m1", "m4")
vlink(tie_x, tie_y, tie_strip.center().y, "m4")
via_stack(tie_x, tie_y, "m3", "m4")
hlink(mid(tie_end), tie_x, tie_y, "m3", 0.4)
stack(tie_end.left, tie_y - 0.2, tie_end.right, tie_y + 0.2, "m1", "m3")

# ----------------------------------------------------------------------------
# Matching MIM under its switch
# ----------------------------------------------------------------------------
# Its top plate reaches sideways to a Metal5 strip of the coupling MIM's
# bottom plate, which keeps the gate short, and comp rises straight to the
# switch's drain. The tab keeps 1.64 um from the coupling MIM's top plate
# (TM1.b). The two bottom plates stand 2.1 um apart, since their coupling
# adds to the matching MIM: at 0.22 um it put 1.5 fF between gate and comp.
cm = mim(CM_SIDE, XCM_X + 0.6, 3.7)
cm_plate = cm.shapes["m5"][0]
CM_ISLAND = (XCB_X - 1.55, cm.shapes["tm1"][0].center().y)
plate_tab(cm, *CM_ISLAND)
box("m5", CM_ISLAND[0] - 0.31, CM_ISLAND[1] - 0.31, XCB_X + 0.3, CM_ISLAND[1] + 0.31)

COMP_Y = 9.8
via_stack(comp_x, cm_plate.top - 0.3, "m3", "m5")
vlink(comp_x, cm_plate.top - 0.3, COMP_Y, "m3")
via_stack(comp_x, COMP_Y, "m1", "m3")

# ----------------------------------------------------------------------------
# Neutralising MIM over the first inverter, cross pin beside it
# ----------------------------------------------------------------------------
CN_PLATE = (X_1 + 0.3, 13.1)
cn = mim(CN_SIDE, CN_PLATE[0] + 0.6, CN_PLATE[1] + 0.6)
cn_x = mid(out1_strips[1])
via_stack(cn_x, 13.55, "m2", "m5")
CN_ISLAND = (CN_PLATE[0] + CN_SIDE + 1.2 + 0.56, CROSS_PIN_Y)
plate_tab(cn, *CN_ISLAND)
box("v4", CN_ISLAND[0] - 0.095, CN_ISLAND[1] - 0.095, CN_ISLAND[0] + 0.095, CN_ISLAND[1] + 0.095)
hlink(CN_ISLAND[0], W - 0.15, CROSS_PIN_Y, "m4")

# ----------------------------------------------------------------------------
# NOR header's hold MIM in the MIM band
# ----------------------------------------------------------------------------
CH_PLATE = (0.4, 3.15)
ch = mim(CH_SIDE, CH_PLATE[0] + 0.6, CH_PLATE[1] + 0.6)
via_stack(CH_PLATE[0] + 0.4, 6.6, "m2", "m5")
vlink(CH_PLATE[0] + 0.4, 6.6, VDD_RAIL[0] + 0.2, "m2")
CH_ISLAND = (CH_PLATE[0] + 2.1, 7.5)
plate_tab(ch, *CH_ISLAND)
via_stack(*CH_ISLAND, "m4", "m5")
CH_TRACK_Y = 9.3
vlink(CH_ISLAND[0], CH_ISLAND[1], CH_TRACK_Y, "m4")
hlink(CH_ISLAND[0], head2_x, CH_TRACK_Y, "m4")
vlink(head2_x, CH_TRACK_Y, HEAD2_Y, "m4")
via_stack(head2_x, HEAD2_Y, "m2", "m4", 0.3)

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
# enb over the NMOS row to every gate on it
mph_bar_y = mph_bar.center().y
mnt_enb_x = mnt_bar.left + 0.2
enb_drops = [(enb_pad, GAP_MID, "m2"), (enb2_pad, GAP_MID, "m2"), (mph_enb_x, mph_bar_y, "m1"),
             (mnt_enb_x, mnt_bar.center().y, "m1")]
for x, y, low in enb_drops:
    via_stack(x, y, low, "m3")
    vlink(x, y, ENB_Y, width=0.4)
hlink(enb_pad, mnt_enb_x, ENB_Y, "m3")

# active over the NMOS row, on Metal4 across enb
for x, y in ((active_x, N_BOTTOM + 0.2), (active_pad, GAP_MID)):
    via_stack(x, y, "m2", "m4")
    vlink(x, y, ACTIVE_Y, "m4")
    via_stack(x, ACTIVE_Y, "m3", "m4")
hlink(active_x, active_pad, ACTIVE_Y, "m3")

# ----------------------------------------------------------------------------
# Pins and inner labels
# ----------------------------------------------------------------------------
# The analog top takes en and out at fixed distances from the axis, so both
# jog over the NMOS row to reach them.
via_stack(out_x, N_BOTTOM + 0.2, "m2", "m4")
vlink(out_x, N_BOTTOM + 0.2, PIN_JOG_Y, "m4")
hlink(out_x, OUT_PIN_X, PIN_JOG_Y, "m4")
box("m4", OUT_PIN_X - 0.15, PIN_JOG_Y, OUT_PIN_X + 0.15, H)
via_stack(en_x, GAP_MID, "m2", "m3", 0.3)
vlink(en_x, GAP_MID, PIN_JOG_Y, "m3")
hlink(en_x, EN_PIN_X, PIN_JOG_Y, "m3")
box("m3", EN_PIN_X - 0.15, PIN_JOG_Y, EN_PIN_X + 0.15, H)

PINS = [
    ("tank", "tm2", 1.0, sum(TANK_Y) / 2),
    ("gate", "m3", W - 0.3, GATE_PIN_Y),
    ("fb", "m2", W - 0.3, FB_Y),
    ("cross", "m4", W - 0.3, CROSS_PIN_Y),
    ("vdd12", "m2", W - 0.3, sum(VDD_RAIL) / 2),
    ("vss", "m2", W - 0.3, sum(VSS_RAIL) / 2),
    ("en", "m3", EN_PIN_X, H - 0.3),
    ("out", "m4", OUT_PIN_X, H - 0.3),
]
for net, layer, x, y in PINS:
    label(net, layer, x, y, port=True)

# inner nets that the stress bench probes, named as the extraction names them
INNER = [
    ("out1", "m2", (out1_pad + out1_x) / 2, GAP_MID),
    ("head", "m2", (mid(mph.strips()[3]) + X_M) / 2, HEAD_Y),
    ("foot", "m2", (foot_x + X_1) / 2, FOOT_Y),
    ("tie", "m4", tie_x, 9.0),
    ("enb", "m3", (enb_pad + mph_enb_x) / 2, ENB_Y),
    ("active", "m3", (active_x + active_pad) / 2, ACTIVE_Y),
    ("comp", "m3", comp_x, VDD_RAIL[1] + 0.4),
    ("nor", "m2", (nor_pad + nor_x) / 2, NOR_Y),
    ("head2", "m2", (head2_x + mid(mp2.strips()[1])) / 2, HEAD2_Y),
    ("drive", "m2", (drive_x + drive_pad) / 2, GAP_MID),
]
for net, layer, x, y in INNER:
    label(net, layer, x, y)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
draw.write(GDS)
draw.picture(GDS, PNG, 560, 460, __file__)
