# ============================================================================
# core.py                 layout of the skavco VCO core
# ============================================================================
import os

import klayout.db as db

import draw
from draw import (ROOT, box, cuts, stack, label, Device, mos, mos_width, gate_bar, strip_via,
                  ptap, ntap, mim, rhigh)

GDS = os.path.join(ROOT, "build", "layout", "core.gds")
PNG = os.path.join(ROOT, "doc", "core_layout.png")
layout, top = draw.begin("core")

# ----------------------------------------------------------------------------
# Device sizes, as in spice/*.sp
# ----------------------------------------------------------------------------
PAIR_W       = 100.0    # per side, um
PAIR_NG      = 20
PAIR_L       = 0.13
REPLICA_W    = 15.0
REPLICA_NG   = 3
CC_SIDE      = 26.0     # coupling MIM
RG_W, RG_L, RG_B = 0.5, 22.0, 35   # gate feed, per segment
BYPASS_W, BYPASS_NG = 8.0, 2   # gate feed bypass, each device

SWN_W        = 4.0      # IBIAS switch, NMOS
SWP_W, SWP_L, SWP_NG = 32.0, 0.25, 8   # IBIAS switch, PMOS, its n-well on IBIAS
RLS_W, RLS_L = 1.0, 3.4
PULL_W       = 1.0
CD_SIDE      = 18.2

DRV_N_W      = 2.0      # footer driver
DRV_P_W      = 4.0
RGF_W, RGF_L = 1.0, 14.2   # footer gate divider, upper
RGD_W, RGD_L = 1.0, 57.0   # footer gate divider, lower
FOOT_W       = 400.0
FOOT_NG      = 10
CF_SIDE      = 26.0

UNIT_SIDE    = 3.65     # array unit MIM
ARRAY_SW_W   = 8.0      # per unit
ARRAY_RB_W, ARRAY_RB_L = 0.5, 20.0
INV_N_W, INV_P_W = 0.5, 1.0

VAR_R_W, VAR_R_L = 0.5, 33.8
VAR_CC_SIDE  = 13.0
VAR_W, VAR_L, VAR_NG = 8.0, 1.0, 4
HOLD_R_L, HOLD_R_B = 36.0, 5       # release delay rhigh, per segment
HOLD_C_W, HOLD_C_L = 10.0, 24.0    # release delay MIM
VAR_BP_R_L   = 14.8     # varactor bypass series rhigh, w 0.5 um
VAR_BP_C_W, VAR_BP_C_L = 5.0, 6.5  # varactor bypass MIM

FIXED_SIDE   = 8.2 

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The tank's axis is x = 0, TANKP on the left and TANKN on the right. From
# the top edge down: coil pins and the footer's MIM, footer, pair, gate
# buses, coupling MIMs, varactors and fixed MIMs, array, logic row, pins.
INNER      = []       # labels of inner nets, placed at the end
UNIT_PITCH = 1.92
SPINE_X    = 26.0     # substrate spines, Metal3
VDDC_X     = 30.0     # array bias rails, Metal3
TRACK_BIAS, TRACK_PDB, TRACK_VDD12, TRACK_VTUNE = -48.0, -49.5, -51.0, -52.5
# right of CC1's plate, so that the bias does not couple to one gate only
TRACK_BIAS_RIGHT = 36.4
# each tank node's TopMetal2 run, |x|, 10 um wide to the coil pin
TANK_RUN   = (13.4, 23.4)
LEFT_RUN   = (-TANK_RUN[1], -TANK_RUN[0])
RIGHT_RUN  = TANK_RUN
PAIR_Y     = 0.0
FOOT_Y     = PAIR_Y + 7.2

# ----------------------------------------------------------------------------
# Pair
# ----------------------------------------------------------------------------
finger = PAIR_W / PAIR_NG
units = PAIR_NG // 2
half = [("A" if i % 4 in (0, 3) else "B") for i in range(units)]
pattern = ["D"] + half + half[::-1] + ["D"]
assert pattern.count("A") == pattern.count("B") == units

count = len(pattern)
centers = [(i - (count - 1) / 2) * UNIT_PITCH for i in range(count)]
pair = []
for kind, cx in zip(pattern, centers):
    dev = mos("nmos", 2 * finger, PAIR_L, 2, cx - 0.66, PAIR_Y)
    pair.append((kind, dev))
active = pair[1][1].active()
height = active.height()

# bus rows over the fingers, offsets from the bottom of the active
TANKP_ROW = (height - 1.45, height - 0.15)
CS_ROW    = (height / 2 - 0.65, height / 2 + 0.65)
TANKN_ROW = (0.15, 1.45)
GATEP_ROW = (-1.65, -0.70)
GATEN_ROW = (-3.20, -2.25)
SHIELD_ROWS = ((-0.45, -0.15), (-3.82, -3.57))

first = pair[1][1].active().left
last = pair[-2][1].active().right
left_exit = (pair[0][1].active().left - 2.5, pair[0][1].active().right + 0.05)
right_exit = (pair[-1][1].active().left - 0.05, pair[-1][1].active().right + 2.5)

box("m2", left_exit[0], PAIR_Y + TANKP_ROW[0], last + 0.1, PAIR_Y + TANKP_ROW[1])
box("m2", first - 0.1, PAIR_Y + CS_ROW[0], last + 0.1, PAIR_Y + CS_ROW[1])
box("m2", first - 0.1, PAIR_Y + TANKN_ROW[0], right_exit[1], PAIR_Y + TANKN_ROW[1])
box("m2", left_exit[0], PAIR_Y + TANKN_ROW[0], left_exit[1], PAIR_Y + TANKP_ROW[1])
box("m2", right_exit[0], PAIR_Y + TANKN_ROW[0], right_exit[1], PAIR_Y + TANKP_ROW[1])
box("m3", left_exit[0], PAIR_Y + GATEP_ROW[0], right_exit[1] - 2.5, PAIR_Y + GATEP_ROW[1])
box("m3", left_exit[0], PAIR_Y + GATEN_ROW[0], right_exit[1] - 2.5, PAIR_Y + GATEN_ROW[1])
for row in (GATEP_ROW, GATEN_ROW):
    stack(left_exit[0], PAIR_Y + row[0], right_exit[1] - 2.5, PAIR_Y + row[1], "m3", "m4")

# Both gate buses lie on Metal3 between two VSS shields, which keep the
# nearer drain row off GATEP. The common-source straps cross both drain
# rows, so each drain row sees the same common-source capacitance.
for row in SHIELD_ROWS:
    box("m3", -SPINE_X - 0.5, PAIR_Y + row[0], SPINE_X + 0.5, PAIR_Y + row[1])

for kind, dev in pair:
    strips = dev.strips()
    bar = gate_bar(dev, "bottom", 0.2 if kind == "D" else 0.0)
    if kind == "D":
        for s in strips:
            box("m1", s.left, s.top, s.right, PAIR_Y + height + 0.75)
        s = strips[0]
        box("m1", s.left, bar.top - 0.05, s.right, s.bottom)
        continue
    drain = TANKP_ROW if kind == "A" else TANKN_ROW
    strip_via(strips[1], PAIR_Y + drain[0] + 0.05, PAIR_Y + drain[1] - 0.05)
    for s in (strips[0], strips[2]):
        strip_via(s, PAIR_Y + CS_ROW[0] + 0.05, PAIR_Y + CS_ROW[1] - 0.05)
    cx = dev.active().center().x
    row = GATEP_ROW if kind == "A" else GATEN_ROW
    box("m1", cx - 0.45, PAIR_Y + row[0], cx + 0.45, bar.top)
    stack(cx - 0.45, PAIR_Y + row[0], cx + 0.45, PAIR_Y + row[1], "m1", "m3")

# substrate ties above and below the row
PAIR_TIE = (PAIR_Y + height + 0.6, PAIR_Y + height + 1.6)
ptap(-SPINE_X - 0.6, PAIR_TIE[0], SPINE_X + 4.4, PAIR_TIE[1])
PAIR_LOW_TIE = (PAIR_Y - 5.0, PAIR_Y - 4.2)
ptap(-SPINE_X - 0.6, PAIR_LOW_TIE[0], SPINE_X + 0.6, PAIR_LOW_TIE[1])

# coil connections, TANKP at the left end and TANKN at the right
stack(left_exit[0], PAIR_Y + TANKN_ROW[0], left_exit[1], PAIR_Y + TANKP_ROW[1], "m2", "tm2")
stack(right_exit[0], PAIR_Y + TANKN_ROW[0], right_exit[1], PAIR_Y + TANKP_ROW[1], "m2", "tm2")

# drain rows strapped on Metal4 along their whole length, through Metal3
# pads between the common-source straps, so the far switches see no more
# wiring than the near ones; each pad stands 0.25 um clear of the 0.8 um
# straps, which are wider than 0.39 um beside it over its 1.3 um (M3.e)
for row, x1, x2 in ((TANKP_ROW, left_exit[1] + 0.3, last + 0.1),
                    (TANKN_ROW, first - 0.1, right_exit[0] - 0.3)):
    y1, y2 = PAIR_Y + row[0], PAIR_Y + row[1]
    box("m4", left_exit[0] if row is TANKP_ROW else x1, y1, x2 if row is TANKP_ROW else right_exit[1], y2)
    for k in range(-5, 5):
        a, b = max(x1, k * 4.3 + 0.65), min(x2, (k + 1) * 4.3 - 0.65)
        if b - a > 0.6:
            stack(a, y1, b, y2, "m2", "m4")

# ----------------------------------------------------------------------------
# Footer
# ----------------------------------------------------------------------------
# The fingers lie along x, so that ten 40 um fingers fill the row that eighty
# 5 um fingers took. Source and drain straps alternate on Metal2 every 2.15 um,
# which keeps the strips' and cuts' resistance near 0.3 ohm in all, a few
# percent of the channel's, since the extraction holds no wiring resistance.
FOOT_FINGER = FOOT_W / FOOT_NG
footer = Device("nmos", {"w": FOOT_W, "l": PAIR_L, "ng": str(FOOT_NG)},
                FOOT_FINGER / 2, FOOT_Y, rotation=90)
fact = footer.active()
foot_strips = sorted(footer.shapes["m1"], key=lambda b: b.bottom)
foot_gates = sorted([g for g in footer.shapes["poly"] if g.width() > FOOT_FINGER],
                    key=lambda b: b.bottom)
assert len(foot_strips) == FOOT_NG + 1 and len(foot_gates) == FOOT_NG
FOOT_CS_ROW = (foot_strips[1].bottom - FOOT_Y, foot_strips[-2].top - FOOT_Y)
FOOT_PITCH = 4.3


def foot_strap(x, strips, y1, y2):
    """Metal2 strap at x over the footer, with three Via1 cuts on each strip."""
    box("m2", x - 0.64, y1, x + 0.64, y2)
    for s in strips:
        cy = s.center().y
        box("m1", x - 0.64, cy - 0.13, x + 0.64, cy + 0.13)
        cuts("v1", 0.19, 0.29, x - 0.59, cy - 0.095, x + 0.59, cy + 0.095)


# drain straps under the common-source Metal3 straps, sources between them
for k in range(-4, 5):
    x = k * FOOT_PITCH
    foot_strap(x, foot_strips[1::2], foot_strips[1].center().y - 0.145,
               foot_strips[-2].center().y + 0.145)
    cuts("v2", 0.19, 0.29, x - 0.35, FOOT_Y + FOOT_CS_ROW[0], x + 0.35, FOOT_Y + FOOT_CS_ROW[1])
for k in range(-5, 5):
    foot_strap((k + 0.5) * FOOT_PITCH, foot_strips[0::2], PAIR_Y + height + 0.75,
               foot_strips[-1].center().y + 0.145)
box("m2", fact.left - 0.1, PAIR_Y + height + 0.75, fact.right + 0.1, PAIR_Y + height + 1.5)
cuts("v1", 0.19, 0.29, fact.left, PAIR_Y + height + 0.8, fact.right, PAIR_Y + height + 1.45)

# gate bar at the right end, joined to a Metal2 bar above the row
low, high = foot_gates[0].center().y - 0.22, foot_gates[-1].center().y + 0.22
box("poly", fact.right + 0.10, low, fact.right + 0.55, high)
for g in foot_gates:
    cy = g.center().y
    box("cont", fact.right + 0.30, cy - 0.08, fact.right + 0.46, cy + 0.08)
foot_bar = db.DBox(-17.0, fact.top + 0.45, fact.right + 0.49, fact.top + 0.71)
box("m1", fact.right + 0.25, low + 0.02, fact.right + 0.51, foot_bar.top + 0.04)
box("m1", fact.right - 0.2, foot_bar.bottom - 0.04, fact.right + 0.51, foot_bar.top + 0.04)
box("m2", foot_bar.left, foot_bar.bottom - 0.04, foot_bar.right + 0.02, foot_bar.top + 0.04)
cuts("v1", 0.19, 0.29, fact.right - 0.15, foot_bar.bottom, fact.right + 0.46, foot_bar.top)
FOOT_TOP = foot_bar.top + 0.35
FOOT_TIE = (FOOT_TOP + 0.6, FOOT_TOP + 1.6)
ptap(-SPINE_X - 0.6, FOOT_TIE[0], SPINE_X + 0.6, FOOT_TIE[1])

# VSS return, stacked from every source strap to a plate on Metal4, Metal5
# and TopMetal1 over the footer, which runs on TopMetal1 to the pin at the
# top edge between the coil's
VSS_PLATE = (FOOT_Y - 0.2, FOOT_TOP + 0.9)
VSS_TM1 = 12.6
for k in range(-5, 5):
    x = (k + 0.5) * FOOT_PITCH
    stack(x - 0.64, VSS_PLATE[0], x + 0.64, foot_strips[-1].center().y + 0.145, "m2", "m4")
stack(fact.left - 0.3, VSS_PLATE[0], fact.right + 0.3, VSS_PLATE[1], "m4", "m5")
stack(-VSS_TM1, VSS_PLATE[0], VSS_TM1, VSS_PLATE[1], "m5", "tm1")
for sign in (-1, 1):
    box("m4", min(sign * (fact.right + 0.3), sign * (SPINE_X + 0.5)), FOOT_Y,
        max(sign * (fact.right + 0.3), sign * (SPINE_X + 0.5)), FOOT_Y + 2.0)
    stack(sign * SPINE_X - 0.5, FOOT_Y, sign * SPINE_X + 0.5, FOOT_Y + 2.0, "m3", "m4")

# common source between the pair and the footer
for k in range(-4, 5):
    x = k * FOOT_PITCH
    box("m3", x - 0.4, PAIR_Y + TANKN_ROW[0], x + 0.4, FOOT_Y + FOOT_CS_ROW[1])
    cuts("v2", 0.19, 0.29, x - 0.35, PAIR_Y + CS_ROW[0] + 0.05, x + 0.35, PAIR_Y + CS_ROW[1] - 0.05)


# ----------------------------------------------------------------------------
# Replica, beside the pair
# ----------------------------------------------------------------------------
RES_TOP = PAIR_Y - 6.0      # upper terminal of the replica's drain resistor
BIAS_Y = (PAIR_Y - 12.24, PAIR_Y - 11.94)

# one pair unit as a dummy on each side, at the pair's own spacing
rep_x = right_exit[1] + 0.9
rep_dummies = [mos("nmos", 2 * finger, PAIR_L, 2, rep_x, PAIR_Y)]
replica = mos("nmos", REPLICA_W, PAIR_L, REPLICA_NG, rep_x + UNIT_PITCH, PAIR_Y)
rep_dummies.append(mos("nmos", 2 * finger, PAIR_L, 2,
                       replica.active().right + UNIT_PITCH - mos_width(PAIR_L, 2), PAIR_Y))
for dev in [replica] + rep_dummies:
    for i, s in enumerate(dev.strips()):
        if dev is not replica or i % 2 == 0:
            box("m1", s.left, s.top, s.right, PAIR_TIE[0] + 0.15)
for dev in rep_dummies:
    bar = gate_bar(dev, "bottom", 0.2)
    s = dev.strips()[0]
    box("m1", s.left, bar.top - 0.05, s.right, s.bottom)

rep_bar = gate_bar(replica, "bottom")
rep_drain = replica.strips()[1].center().x
drains = replica.strips()[1::2]
for s in drains:
    strip_via(s, PAIR_Y + 2.0, PAIR_Y + 3.0)
box("m2", rep_drain - 0.15, PAIR_Y + 2.0, drains[-1].center().x + 0.15, PAIR_Y + 3.0)
rls = rhigh(RLS_W, RLS_L, rep_drain - RLS_W / 2 - 0.3, RES_TOP - 0.41 - RLS_L)
rls_top, rls_bottom = sorted(rls.strips(), key=lambda b: -b.top)
box("m2", rep_drain - 0.15, rls_top.bottom, rep_drain + 0.15, PAIR_Y + 3.0)
stack(rls_top.left, rls_top.bottom, rls_top.right, rls_top.top, "m1", "m2")
gate_x = replica.gates()[-1].center().x
cuts("v1", 0.19, 0.29, gate_x - 0.1, rep_bar.bottom + 0.035, gate_x + 0.1, rep_bar.top - 0.035)
box("m2", gate_x - 0.15, BIAS_Y[0], gate_x + 0.15, rep_bar.top)
box("m2", rls_bottom.left, rls_bottom.bottom, gate_x + 0.15, rls_bottom.top)
stack(rls_bottom.left, rls_bottom.bottom, rls_bottom.right, rls_bottom.top, "m1", "m2")

box("m2", TRACK_BIAS - 0.3, BIAS_Y[0], TRACK_BIAS_RIGHT + 0.3, BIAS_Y[1])

# ----------------------------------------------------------------------------
# Coupling MIMs, crossed
# ----------------------------------------------------------------------------
CC_TOP = PAIR_Y - 15.0


def tab(cap, edge, at, depth=1.2, width=1.0):
    p = cap.shapes["m5"][0]
    if edge == "top":
        r = (at - width / 2, p.top, at + width / 2, p.top + depth)
    elif edge == "bottom":
        r = (at - width / 2, p.bottom - depth, at + width / 2, p.bottom)
    elif edge == "left":
        r = (p.left - depth, at - width / 2, p.left, at + width / 2)
    else:
        r = (p.right, at - width / 2, p.right + depth, at + width / 2)
    box("m5", *r)
    return r


def tank_vias(cap, exit_):
    plate = cap.shapes["tm1"][0]
    x1, x2 = max(plate.left, exit_[0]), min(plate.right, exit_[1])
    cuts("tv2", 0.9, 1.06, x1 + 0.5, plate.bottom + 0.5, x2 - 0.5, plate.top - 0.5)


cc2 = mim(CC_SIDE, -8.9 - CC_SIDE, CC_TOP - CC_SIDE)   # TANKP over GATEN
cc1 = mim(CC_SIDE, 8.9, CC_TOP - CC_SIDE)              # TANKN over GATEP
tank_vias(cc2, LEFT_RUN)
tank_vias(cc1, RIGHT_RUN)
# Each MIM's lower plate rises on Metal5 as wide as the gate bus allows and
# lands on its own bus's Metal4 strap along its width. Both risers reach the
# upper bus, so each crosses the other gate's strap once.
GATE_RISER_X = (8.5, 19.0)
for cap, sign, row in ((cc2, -1, GATEN_ROW), (cc1, 1, GATEP_ROW)):
    x1, x2 = sorted((sign * GATE_RISER_X[0], sign * GATE_RISER_X[1]))
    box("m5", x1, cap.shapes["m5"][0].top - 0.5, x2, PAIR_Y + GATEP_ROW[1])
    stack(x1, PAIR_Y + row[0], x2, PAIR_Y + row[1], "m4", "m5")

# ----------------------------------------------------------------------------
# Gate feeds, each under its own gate's coupling MIM
# ----------------------------------------------------------------------------
# Both ends of each serpentine face the pair, the inner one at the MIM's tab.
# Its plate above is the same gate, so the feed couples to nothing that swings
# apart from its own end.
FEED_INNER = 9.9                            # inner terminal, from the tank's axis
FEED_Y     = CC_TOP - 0.2
GATE_JOIN  = (CC_TOP + 0.4, CC_TOP + 0.8)   # Metal4, to the MIM's tab

for sign in (-1, 1):
    # the PCell's terminals sit 23.8 um apart along its lower edge, turned up here
    origin = -FEED_INNER + 0.25 if sign < 0 else FEED_INNER + 24.05
    feed = rhigh(RG_W, RG_L, origin, FEED_Y, rotation=180, bends=RG_B)
    inner, outer = sorted(feed.strips(), key=lambda b: abs(b.center().x))
    stack(inner.left, inner.bottom - 0.07, inner.right, inner.top + 0.07, "m1", "m4")
    box("m4", inner.left, inner.bottom - 0.07, inner.right, GATE_JOIN[1])
    stack(inner.left, GATE_JOIN[0], inner.right, GATE_JOIN[1], "m4", "m5")
    stack(outer.left, outer.bottom - 0.07, outer.right, outer.top + 0.07, "m1", "m2")
    ox = outer.center().x
    box("m2", ox - 0.15, outer.bottom - 0.07, ox + 0.15, BIAS_Y[1])
box("m2", TRACK_BIAS_RIGHT, BIAS_Y[0], FEED_INNER + 24.0, BIAS_Y[1])

# ----------------------------------------------------------------------------
# Gate feed bypass, between the coupling MIMs
# ----------------------------------------------------------------------------
# Each side's PMOS over its NMOS, sources on the bias node inside, drains on
# the gate outside. Both PMOS share one n-well with the VDD12 tap between
# them, and the NMOS a substrate row below.
BYPASS_X      = 3.0                         # inner edge of each switch
BYPASS_FINGER = BYPASS_W / BYPASS_NG
BYPASS_P_Y    = CC_TOP - 1.0 - BYPASS_FINGER
BYPASS_N_Y    = BYPASS_P_Y - 1.0 - BYPASS_FINGER
BYPASS_VSS    = (BYPASS_N_Y - 2.0, BYPASS_N_Y - 1.0)
BYPASS_NW     = (-4.95, BYPASS_P_Y - 0.6, 4.95, CC_TOP)
BYPASS_R_Y    = BYPASS_N_Y - 11.1           # series rhigh, lower end of its body
BYPASS_C_W, BYPASS_C_L = 5.0, 6.5
BYPASS_C_Y    = BYPASS_N_Y - 10.0           # lower edge of its MIM
HOLD_X, VDD12_X, CLOSE_X = -1.2, 0.0, 1.2   # Metal3 risers from the release delay

box("nwell", *BYPASS_NW)
ntap(-0.5, BYPASS_P_Y, 0.5, BYPASS_P_Y + 1.0)
stack(VDD12_X - 0.2, BYPASS_P_Y + 0.3, VDD12_X + 0.2, BYPASS_P_Y + 0.7, "m1", "m3")
ptap(-4.4, BYPASS_VSS[0], 4.4, BYPASS_VSS[1])
vss_y = sum(BYPASS_VSS) / 2
box("m2", -SPINE_X - 0.5, vss_y - 0.2, SPINE_X + 0.5, vss_y + 0.2)
cuts("v1", 0.19, 0.29, -4.2, vss_y - 0.2, 4.2, vss_y + 0.2)
for sign in (-1, 1):
    stack(sign * SPINE_X - 0.5, vss_y - 0.2, sign * SPINE_X + 0.5, vss_y + 0.2, "m2", "m3")

for sign in (-1, 1):
    x0 = BYPASS_X if sign > 0 else -BYPASS_X - mos_width(PAIR_L, BYPASS_NG)
    pmos_ = mos("pmos", BYPASS_W, PAIR_L, BYPASS_NG, x0, BYPASS_P_Y)
    nmos_ = mos("nmos", BYPASS_W, PAIR_L, BYPASS_NG, x0, BYPASS_N_Y)
    reach = BYPASS_X + 0.3
    gate_bar(pmos_, "top", *((0.0, reach) if sign < 0 else (reach, 0.0)))
    gate_bar(nmos_, "bottom", *((0.0, reach) if sign < 0 else (reach, 0.0)))
    sources = drain_x = None
    for dev, y in ((pmos_, BYPASS_P_Y), (nmos_, BYPASS_N_Y)):
        outer_a, drain, outer_b = dev.strips()
        for strip in (outer_a, drain, outer_b):
            strip_via(strip, y + 0.05, y + BYPASS_FINGER - 0.05)
        sources, drain_x = (outer_a.center().x, outer_b.center().x), drain.center().x
        box("m2", drain_x - 0.13, y + 0.05, drain_x + 0.13, y + BYPASS_FINGER - 0.05)
        cuts("v2", 0.19, 0.29, drain_x - 0.095, y + 0.1, drain_x + 0.095, y + BYPASS_FINGER - 0.1)
    for x in sources:
        box("m2", x - 0.13, BYPASS_N_Y + 0.05, x + 0.13, BIAS_Y[1])

    # series rhigh under the MIM, its upper end on the switches and the MIM's
    # lower plate, its lower end to the gate's coupling MIM at the side
    rb = rhigh(0.5, 7.4, drain_x - 0.25, BYPASS_R_Y)
    low, high = sorted(rb.strips(), key=lambda b: b.top)
    box("m3", drain_x - 0.13, high.bottom - 0.07, drain_x + 0.13, BYPASS_P_Y + BYPASS_FINGER - 0.05)
    stack(high.left, high.bottom - 0.07, high.right, high.top + 0.07, "m1", "m5")
    stack(low.left, low.bottom - 0.07, low.right, low.top + 0.07, "m1", "m4")
    coupling = cc1 if sign > 0 else cc2
    r = tab(coupling, "left" if sign > 0 else "right", low.center().y)
    stack(*r, "m4", "m5")
    box("m4", min(low.left, r[0]), low.bottom - 0.07, max(low.right, r[2]), low.top + 0.07)

    # MIM, lower plate on the switches, upper plate to VSS above
    cb = Device("cmim", {"w": BYPASS_C_W, "l": BYPASS_C_L},
                2.3 if sign > 0 else -2.3 - BYPASS_C_W, BYPASS_C_Y)
    plate = cb.shapes["tm1"][0]
    tx = 5.0 * sign
    box("tm1", tx - 0.82, plate.top - 1.0, tx + 0.82, vss_y + 0.82)
    stack(tx - 0.82, vss_y - 0.82, tx + 0.82, vss_y + 0.82, "m2", "tm1")

# hold on the PMOS gates, close on the NMOS gates
hold_y = BYPASS_P_Y + BYPASS_FINGER + 0.38
close_y = BYPASS_N_Y - 0.38
stack(HOLD_X - 0.2, hold_y - 0.2, HOLD_X + 0.2, hold_y + 0.2, "m1", "m3")
stack(CLOSE_X - 0.2, close_y - 0.2, CLOSE_X + 0.2, close_y + 0.2, "m1", "m3")

# ----------------------------------------------------------------------------
# Footer gate resistor and common-source MIM
# ----------------------------------------------------------------------------
rgf = rhigh(RGF_W, RGF_L, -15.5, FOOT_TOP + 2.6, rotation=90)

# lower leg of the divider, standing at the right edge, its foot on the spine
RGD_X = 38.0
rgd = rhigh(RGD_W, RGD_L, RGD_X - RGD_W / 2, foot_bar.top - 0.41 - RGD_L)
rgd_gate, rgd_vss = sorted(rgd.strips(), key=lambda b: -b.top)
stack(rgd_gate.left, foot_bar.bottom - 0.04, rgd_gate.right, foot_bar.top + 0.04, "m1", "m2")
box("m1", rgd_gate.left, foot_bar.bottom - 0.04, rgd_gate.right, rgd_gate.top)
box("m2", foot_bar.right - 0.2, foot_bar.bottom - 0.04, rgd_gate.right, foot_bar.top + 0.04)
stack(rgd_vss.left, rgd_vss.bottom, rgd_vss.right, rgd_vss.top, "m1", "m2")
vy = rgd_vss.center().y
box("m2", SPINE_X - 0.5, vy - 0.25, rgd_vss.right, vy + 0.25)
stack(SPINE_X - 0.5, vy - 0.25, SPINE_X + 0.5, vy + 0.25, "m2", "m3")
rgf_gate, rgf_pdb = sorted(rgf.strips(), key=lambda b: -b.left)
stack(rgf_gate.left, rgf_gate.bottom, rgf_gate.right, rgf_gate.top, "m1", "m2")
box("m2", rgf_gate.left, foot_bar.bottom - 0.04, rgf_gate.right, rgf_gate.top)
stack(rgf_pdb.left - 0.07, rgf_pdb.bottom, rgf_pdb.right + 0.07, rgf_pdb.top, "m1", "m4")
pdb_y = rgf_pdb.center().y
box("m4", TRACK_PDB - 0.2, pdb_y - 0.25, rgf_pdb.right, pdb_y + 0.25)
stack(TRACK_PDB - 0.2, pdb_y - 0.25, TRACK_PDB + 0.2, pdb_y + 0.25, "m3", "m4")

# The lower plate takes the common source from the straps below it, and the
# upper plate is the VSS plate, so the MIM returns to the footer's sources
# on TopMetal1 alone.
CF_Y = FOOT_TOP + 5.0
CORE_TOP = CF_Y + CF_SIDE + 3.0
cf = mim(CF_SIDE, -CF_SIDE / 2, CF_Y)
stack(-17.6, CF_Y - 3.4, 17.6, CF_Y - 1.2, "m3", "m5")
box("m5", -CF_SIDE / 2, CF_Y - 3.4, CF_SIDE / 2, CF_Y - 0.4)
for k in range(-4, 5):
    box("m3", k * 4.3 - 0.4, FOOT_Y + FOOT_CS_ROW[0], k * 4.3 + 0.4, CF_Y - 1.2)
box("tm1", -VSS_TM1, VSS_PLATE[0], VSS_TM1, CORE_TOP)

# ----------------------------------------------------------------------------
# Bias decoupling
# ----------------------------------------------------------------------------
cd = mim(CD_SIDE, -26.8 - CD_SIDE, CF_Y)
plate = cd.shapes["tm1"][0]
cd_y = plate.center().y
box("tm1", TRACK_BIAS - 0.82, cd_y - 0.82, plate.left + 1.0, cd_y + 0.82)
stack(TRACK_BIAS - 0.82, cd_y - 0.82, TRACK_BIAS + 0.82, cd_y + 0.82, "m3", "tm1")
r = tab(cd, "right", cd_y, depth=0.8)
stack(-SPINE_X - 0.5, r[1], -SPINE_X + 0.5, r[3], "m3", "m5")
box("m5", r[0], r[1], -SPINE_X + 0.5, r[3])

# ----------------------------------------------------------------------------
# Varactors, their feeds and coupling MIMs, mirrored
# ----------------------------------------------------------------------------
BANK_Y = -80.0
feeds = {"p": rhigh(VAR_R_W, VAR_R_L, -5.25, BANK_Y), "n": rhigh(VAR_R_W, VAR_R_L, 4.75, BANK_Y)}
ends = {side: sorted(res.strips(), key=lambda b: -b.top) for side, res in feeds.items()}

VTUNE_Y = (BANK_Y - 1.45, BANK_Y - 1.05)
VAR_TIE = (BANK_Y - 5.2, BANK_Y - 4.2)
ptap(-SPINE_X - 0.6, VAR_TIE[0], SPINE_X + 0.6, VAR_TIE[1])
box("m2", TRACK_VTUNE - 0.2, VTUNE_Y[0], 16.2, VTUNE_Y[1])
stack(TRACK_VTUNE - 0.2, VTUNE_Y[0], TRACK_VTUNE + 0.2, VTUNE_Y[1], "m2", "m3")

# the feed ends away from the gates, to the bias block on Metal4
MP_Y, MN_Y = ends["p"][0].center().y, -44.6
for side, y in (("p", MP_Y), ("n", MN_Y)):
    up = ends[side][0]
    cx = up.center().x
    if side == "p":
        stack(up.left, up.bottom - 0.07, up.right, up.top + 0.07, "m1", "m4")
    else:
        stack(up.left, up.bottom - 0.07, up.right, up.top + 0.07, "m1", "m3")
        box("m3", cx - 0.15, up.bottom, cx + 0.15, y + 0.2)
        stack(cx - 0.2, y - 0.2, cx + 0.2, y + 0.2, "m3", "m4")

GATE_Y = {"p": -58.4, "n": -56.95}     # bypass lines to the release switches, Metal4
GATE_RISER = {}
fixed_plates = []

# The varactors' channels carry the tank current across VTUNE, so the two
# join on a 2 um bar, and each gate takes four contacts a finger.
VTUNE_BAR = (BANK_Y - 3.05, BANK_Y - 1.05)
box("m2", -16.2, VTUNE_BAR[0], 16.2, VTUNE_BAR[1])


def varactor_gate_bar(dev):
    active, gates = dev.active(), dev.gates()
    left, right = gates[0].left, gates[-1].right
    y0 = active.top
    box("poly", left, y0 + 0.10, right, y0 + 0.95)
    for g in gates:
        cx = g.center().x
        for dx in (-0.17, 0.17):
            for cy in (0.38, 0.74):
                box("cont", cx + dx - 0.08, y0 + cy - 0.08, cx + dx + 0.08, y0 + cy + 0.08)
    bar = db.DBox(left, y0 + 0.23, right, y0 + 0.89)
    box("m1", bar.left, bar.bottom, bar.right, bar.top)
    return bar


for sign, side, exit_ in ((-1, "p", LEFT_RUN), (1, "n", RIGHT_RUN)):
    width = mos_width(VAR_L, VAR_NG)
    x0 = -10.0 - width if sign < 0 else 10.0
    var = mos("nmos", VAR_W, VAR_L, VAR_NG, x0, BANK_Y - 0.5)
    act = var.active()
    vbar = varactor_gate_bar(var)
    for s in var.strips():
        box("m1", s.left, VTUNE_BAR[0], s.right, s.bottom)
    box("m1", act.left + 0.07, VTUNE_BAR[0], act.right - 0.07, VTUNE_BAR[1])
    cuts("v1", 0.19, 0.29, act.left + 0.1, VTUNE_BAR[0] + 0.05, act.right - 0.1, VTUNE_BAR[1] - 0.05)
    gy = vbar.center().y
    INNER.append(("xvar_gate" + side, "m2", vbar.center().x, gy))
    stack(vbar.left, vbar.bottom, vbar.right, vbar.top, "m1", "m2")
    low = ends[side][1]
    inner = low.center().x
    box("m2", min(vbar.right, inner - 0.15), gy - 0.2, max(vbar.left, inner + 0.15), gy + 0.2)
    box("m2", inner - 0.15, low.bottom, inner + 0.15, gy + 0.2)
    stack(low.left, low.bottom, low.right, low.top, "m1", "m2")
    cap = mim(VAR_CC_SIDE, -21.4 - VAR_CC_SIDE / 2 if sign < 0 else 21.4 - VAR_CC_SIDE / 2, BANK_Y + 3.0)
    tank_vias(cap, exit_)
    p = cap.shapes["m5"][0]
    r = tab(cap, "right" if sign < 0 else "left", p.bottom + 1.6, width=3.0)
    stack(*r, "m2", "m5")
    edge = vbar.left if sign < 0 else vbar.right
    box("m2", min(r[0], edge), gy - 0.2, max(r[2], edge), r[3])

    # gate riser to the bypass rhigh
    GATE_RISER[side] = ((r[0] + r[2]) / 2, r[1])

    fixed = mim(FIXED_SIDE, sign * 21.4 - FIXED_SIDE / 2, BANK_Y + 18.9)
    tank_vias(fixed, exit_)
    p = fixed.shapes["m5"][0]
    fixed_plates.append(p)
    r = tab(fixed, "left" if sign < 0 else "right", p.top - 1.6)
    stack(*r, "m2", "m5")
    # the tab lands on the spine itself, or reaches it on Metal2
    if not (r[0] < sign * SPINE_X + 0.5 and r[2] > sign * SPINE_X - 0.5):
        box("m2", min(r[0], sign * SPINE_X), r[1], max(r[2], sign * SPINE_X), r[3])
        stack(sign * SPINE_X - 0.5, r[1], sign * SPINE_X + 0.5, r[3], "m2", "m3")

# The fixed MIMs' lower plates are joined across the axis by a Metal5 bar as
# tall as the MIMs, so their differential current returns through it.
plates = sorted(fixed_plates, key=lambda b: b.left)
box("m5", plates[0].right - 0.2, plates[0].bottom + 0.8, plates[1].left + 0.2, plates[0].top - 0.6)

# ----------------------------------------------------------------------------
# Varactor bypass rhigh and MIM, beside each coupling MIM
# ----------------------------------------------------------------------------
# The rhigh stands beside the gate's riser, its lower end on the gate. Its
# upper end meets the MIM's lower plate and the line from the switches, and
# the upper plate drops to the substrate tie under the varactors.
VAR_BP_R_X   = 12.35                # rhigh centre, from the tank's axis
VAR_BP_R_Y   = -75.4                # lower end of its body
VAR_BP_C_X   = 6.3                  # inner MIM edge
VAR_BP_C_Y   = -69.5                # lower MIM edge
VAR_BP_VSS   = (8.8, -72.0)         # upper plate's drop, centre

for sign, side in ((-1, "p"), (1, "n")):
    tx, ty = GATE_RISER[side]
    rx = sign * VAR_BP_R_X
    rb = rhigh(0.5, VAR_BP_R_L, rx - 0.25, VAR_BP_R_Y)
    low, high = sorted(rb.strips(), key=lambda b: b.top)
    stack(low.left, low.bottom - 0.07, low.right, low.top + 0.07, "m1", "m2")
    box("m2", tx - 0.2, ty, tx + 0.2, low.top + 0.07)
    box("m2", min(tx - 0.2, low.left), low.bottom - 0.07, max(tx + 0.2, low.right), low.top + 0.07)

    cb = Device("cmim", {"w": VAR_BP_C_W, "l": VAR_BP_C_L},
                VAR_BP_C_X if sign > 0 else -VAR_BP_C_X - VAR_BP_C_W, VAR_BP_C_Y)
    r = tab(cb, "top", sign * (VAR_BP_C_X + VAR_BP_C_W - 0.5))
    stack(*r, "m2", "m5")
    stack(high.left, high.bottom - 0.07, high.right, high.top + 0.07, "m1", "m2")
    box("m2", min(r[0], high.left), r[3] - 0.4, max(r[2], high.right), high.top + 0.07)

    # switch line down to the rhigh's upper end
    gl = GATE_Y[side]
    box("m2", rx - 0.2, high.bottom, rx + 0.2, gl + 0.2)
    stack(rx - 0.2, gl - 0.2, rx + 0.2, gl + 0.2, "m2", "m4")
    INNER.append(("xvar_bypass" + side, "m2", rx, high.top + 0.5))

    # upper plate to VSS
    plate = cb.shapes["tm1"][0]
    vx, vy = sign * VAR_BP_VSS[0], VAR_BP_VSS[1]
    box("tm1", vx - 0.82, vy - 0.82, vx + 0.82, plate.bottom + 1.0)
    stack(vx - 0.82, vy - 0.82, vx + 0.82, vy + 0.82, "m3", "tm1")
    box("m3", vx - 0.3, VAR_TIE[0] + 0.15, vx + 0.3, vy)
    stack(vx - 0.4, VAR_TIE[0] + 0.15, vx + 0.4, VAR_TIE[1] - 0.15, "m1", "m3")

# ----------------------------------------------------------------------------
# Varactor bias, left of the coupling MIMs
# ----------------------------------------------------------------------------
# Nets run on Metal3 trunks at the left edge and Metal2 branches to the
# devices. The PMOS share one n-well on VDD12, above the NMOS.
TRUNK = {"delay": -47.0, "sink": -46.4, "pgate": -45.8, "vgb": -45.2}
MP_X, MN_X = -30.4, -29.8
DEV_X = -44.0
VGB_LABEL = (TRUNK["vgb"], -50.0)


def pin(x, y1, y2, reach=0.0):
    """Metal1 patch, one Via1 and a Metal2 pad on a strip between y1 and y2.

    reach widens the Metal2 pad to one side, for pads that only land a via.
    """
    grow = 0.05 if y2 - y1 < 0.35 else 0.0
    box("m1", x - 0.13, y1 - grow, x + 0.13, y2 + grow)
    cy = (y1 + y2) / 2
    box("v1", x - 0.095, cy - 0.095, x + 0.095, cy + 0.095)
    box("m2", x - 0.15 + min(reach, 0.0), y1, x + 0.15 + max(reach, 0.0), y2)


def branch(x, y, trunk_x, half=0.15):
    """Metal2 from a pin at x to a trunk, with the Metal3 junction."""
    box("m2", min(x, trunk_x) - 0.15, y - half, max(x, trunk_x) + 0.15, y + half)
    stack(trunk_x - 0.15, y - half, trunk_x + 0.15, y + half, "m2", "m3")


def mid(strip):
    return strip.center().x


# level diode of the feeds, level mirror
xmrd = mos("pmos", 12.0, 3.0, 2, DEV_X, -47.8)
xmpo = mos("pmos", 12.0, 1.0, 6, DEV_X, -51.2)
xmpi = mos("pmos", 3.0, 1.0, 2, -34.6, -50.7)
xmfp = mos("pmos", 0.3, 12.0, 1, DEV_X, -52.6)
xmfn = mos("pmos", 0.3, 12.0, 1, DEV_X, -54.2)
box("nwell", DEV_X - 0.4, -57.1, -30.86, -41.4)
ntap(DEV_X, -56.75, DEV_X + 2.0, -55.75)

# XMRD: sources on the level, drain and gate on the feeds' gate
s = xmrd.strips()
bar = gate_bar(xmrd, "bottom", extend=0.0)
box("m1", TRUNK["pgate"] - 0.15, bar.bottom, bar.left, bar.top)
stack(TRUNK["pgate"] - 0.15, bar.bottom - 0.02, TRUNK["pgate"] + 0.15, bar.top + 0.02, "m1", "m3")
box("m2", TRUNK["pgate"] - 0.15, bar.bottom - 0.02, TRUNK["pgate"] + 0.15, bar.top + 0.4)
box("m1", s[1].left, bar.top - 0.05, s[1].right, s[1].bottom)
for st in (s[0], s[2]):
    pin(mid(st), -45.0, -44.6)
branch(mid(s[2]), -44.8, TRUNK["vgb"], 0.2)

# XMPO and XMPI: sources on VDD12, gates on the sink's diode
s = xmpo.strips()
bar = gate_bar(xmpo, "top")
bar_i = gate_bar(xmpi, "top")
box("m1", TRUNK["sink"] - 0.15, bar.bottom, bar_i.right, bar.top)
stack(TRUNK["sink"] - 0.15, bar.bottom - 0.02, TRUNK["sink"] + 0.15, bar.top + 0.02, "m1", "m3")
box("m2", TRUNK["sink"] - 0.15, -49.4, TRUNK["sink"] + 0.15, bar.top + 0.02)
si = xmpi.strips()
box("m1", si[1].left, si[1].top, si[1].right, bar_i.top)
box("m1", bar_i.left, bar_i.bottom, si[1].right, bar_i.top)
for i, st in enumerate(s):
    if i % 2 == 0:
        pin(mid(st), -50.95, -50.65)
    else:
        pin(mid(st), -49.75, -49.45)
pin(mid(si[0]), -50.7, -50.4)
pin(mid(si[2]), -50.7, -50.4)
box("m2", TRACK_VDD12 - 0.2, -50.95, mid(si[2]) + 0.15, -50.65)
stack(TRACK_VDD12 - 0.2, -50.95, TRACK_VDD12 + 0.2, -50.65, "m2", "m3")
branch(mid(s[5]), -49.6, TRUNK["vgb"])

# feeds
for dev, y, out_x in ((xmfp, -52.45, MP_X), (xmfn, -54.05, MN_X)):
    left, right = dev.strips()
    pin(mid(left), y - 0.15, y + 0.15)
    branch(mid(left), y, TRUNK["vgb"])
    pin(mid(right), y - 0.15, y + 0.15)
    branch(mid(right), y, out_x)
gp = gate_bar(xmfp, "bottom")
gn = gate_bar(xmfn, "top")
gx = gp.center().x
box("poly", gx - 0.22, -53.8, gx + 0.22, -52.7)
box("m1", gx - 0.2, gn.bottom, gx + 0.2, gp.top)
pin(gx, -53.4, -53.1)
branch(gx, -53.25, TRUNK["pgate"])
for x, y1, y2 in ((MP_X, -52.6, MP_Y), (MN_X, -54.2, MN_Y)):
    box("m3", x - 0.15, y1, x + 0.15, y2 + 0.2)
    stack(x - 0.2, y2 - 0.2, x + 0.2, y2 + 0.2, "m3", "m4")
box("m4", MP_X - 0.2, MP_Y - 0.2, ends["p"][0].right, MP_Y + 0.2)
box("m4", MN_X - 0.2, MN_Y - 0.2, ends["n"][0].center().x + 0.2, MN_Y + 0.2)

# ntap to VDD12
cuts("v1", 0.19, 0.29, DEV_X + 0.2, -56.55, DEV_X + 1.8, -56.25)
box("m2", TRACK_VDD12 - 0.2, -56.55, -38.7, -56.25)
stack(TRACK_VDD12 - 0.2, -56.55, TRACK_VDD12 + 0.2, -56.25, "m2", "m3")
box("m3", TRACK_VDD12 - 0.2, -121.85, TRACK_VDD12 + 0.2, -50.65)
stack(TRACK_VDD12 - 0.4, -121.85, TRACK_VDD12 + 0.4, -121.15, "m1", "m3")

# ----------------------------------------------------------------------------
# Release delay inverters and bypass switches, one column each
# ----------------------------------------------------------------------------
COLUMNS = [-41.0, -39.0, -37.0, -35.0]
P_Y, N_Y = -56.6, -59.6
small_p = [mos("pmos", 1.0, PAIR_L, 1, x, P_Y) for x in COLUMNS]
small_n = [mos("nmos", 0.5 if i < 2 else 1.0, PAIR_L, 1, x, N_Y) for i, x in enumerate(COLUMNS)]
P_PIN = (-55.9, -55.6)
N_PIN = (-59.45, -59.15)
L_PIN = (-56.55, -56.25)
outs = []
for i, (pd_, nd) in enumerate(zip(small_p, small_n)):
    pl, pr = pd_.strips()
    nl, nr = nd.strips()
    pin(mid(pr), *P_PIN, reach=0.3)
    pin(mid(nr), *N_PIN, reach=0.3)
    x = mid(pr)
    box("m3", x - 0.1, N_PIN[0], x + 0.1, P_PIN[1])
    stack(x - 0.15, P_PIN[0], x + 0.15, P_PIN[1], "m2", "m3")
    stack(x - 0.15, N_PIN[0], x + 0.15, N_PIN[1], "m2", "m3")
    outs.append(x)
    if i < 2:
        # inverter: source to VDD12 and VSS, gates joined across the gap
        pin(mid(pl), *L_PIN)
        box("m1", mid(nl) - 0.08, -61.3, mid(nl) + 0.08, nl.bottom)
        gc = pd_.gates()[0].center().x
        box("poly", gc - 0.065, N_Y + 0.5, gc + 0.065, P_Y)
    else:
        # bypass: the level on the left, a gate on the right
        x = mid(pl)
        pin(x, *L_PIN, reach=-0.3)
        pin(mid(nl), *N_PIN, reach=-0.3)
        box("m3", x - 0.1, N_PIN[0], x + 0.1, L_PIN[1])
        stack(x - 0.15, L_PIN[0], x + 0.15, L_PIN[1], "m2", "m3")
        stack(x - 0.15, N_PIN[0], x + 0.15, N_PIN[1], "m2", "m3")
        stack(x - 0.15, -57.75, x + 0.15, -57.45, "m2", "m3")
box("m2", TRUNK["vgb"] - 0.15, -57.75, mid(small_p[3].strips()[0]) + 0.15, -57.45)
stack(TRUNK["vgb"] - 0.15, -57.75, TRUNK["vgb"] + 0.15, -57.45, "m2", "m3")

# first inverter: gate on the delay node, contact above the PMOS
bar = gate_bar(small_p[0], "top")
cx, cy = bar.center().x, bar.center().y
box("v1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
box("m2", TRUNK["delay"] - 0.15, -55.37, cx + 0.15, -55.07)
stack(TRUNK["delay"] - 0.15, -55.37, TRUNK["delay"] + 0.15, -55.07, "m2", "m3")

# hold: second inverter and both bypass PMOS gates
bars = [gate_bar(d, "bottom") for d in small_p[1:]]
box("m1", outs[0] - 0.15, bars[0].bottom, bars[-1].right, bars[0].top)
stack(outs[0] - 0.15, bars[0].bottom - 0.02, outs[0] + 0.15, bars[0].top + 0.02, "m1", "m3")
box("m2", outs[0] - 0.15, bars[0].bottom - 0.02, outs[0] + 0.45, bars[0].top + 0.02)
box("m3", outs[0] - 0.1, bars[0].bottom - 0.02, outs[0] + 0.1, P_PIN[1])
gc = small_p[1].gates()[0].center().x
box("poly", gc - 0.065, N_Y + 0.5, gc + 0.065, bars[0].bottom + 0.1)

# close: both bypass NMOS gates
bars = [gate_bar(d, "bottom") for d in small_n[2:]]
box("m1", outs[1] - 0.15, bars[0].bottom, bars[-1].right, bars[0].top)
stack(outs[1] - 0.15, bars[0].bottom - 0.02, outs[1] + 0.15, bars[0].top + 0.02, "m1", "m3")
box("m2", outs[1] - 0.15, bars[0].bottom - 0.02, outs[1] + 0.45, bars[0].top + 0.02)
box("m3", outs[1] - 0.1, bars[0].bottom - 0.02, outs[1] + 0.1, N_PIN[1])

# VDD12 to the inverters' sources
box("m2", mid(small_p[0].strips()[0]) - 0.15, L_PIN[0], mid(small_p[1].strips()[0]) + 0.15, L_PIN[1])

# gates to the varactors
for side, x in (("p", outs[2]), ("n", outs[3])):
    gl = GATE_Y[side]
    box("m3", x - 0.1, gl - 0.2, x + 0.1, N_PIN[1])
    stack(x - 0.2, gl - 0.2, x + 0.2, gl + 0.2, "m3", "m4")
    far = -VAR_BP_R_X if side == "p" else VAR_BP_R_X
    box("m4", x - 0.2, gl - 0.2, far + 0.2, gl + 0.2)

# hold, close and VDD12 to the pair's gate feed bypass, on Metal4 below the
# varactor gate lines and up the tank's axis on Metal3
for x, y, riser, top_y in ((outs[0], -59.3, HOLD_X, hold_y), (outs[1], -59.98, CLOSE_X, close_y),
                           (TRACK_VDD12, -60.7, VDD12_X, BYPASS_P_Y + 0.5)):
    stack(x - 0.2, y - 0.2, x + 0.2, y + 0.2, "m3", "m4")
    box("m4", min(x, riser) - 0.2, y - 0.2, max(x, riser) + 0.2, y + 0.2)
    stack(riser - 0.2, y - 0.2, riser + 0.2, y + 0.2, "m3", "m4")
    box("m3", riser - 0.15, y - 0.2, riser + 0.15, top_y)

# ----------------------------------------------------------------------------
# Level and its sinks
# ----------------------------------------------------------------------------
ptap(-41.8, -61.8, -33.0, -61.0)
for y in (-61.4,):
    box("m2", -40.0, y - 0.2, -SPINE_X + 0.5, y + 0.2)
    cuts("v1", 0.19, 0.29, -39.8, y - 0.2, -33.4, y + 0.2)
    stack(-SPINE_X - 0.5, y - 0.2, -SPINE_X + 0.5, y + 0.2, "m2", "m3")

# two long sinks in series, standing, for the feeds' gate
xmrs = [Device("nmos", {"w": 0.3, "l": 20.0, "ng": "1"}, x, -80.0, rotation=90)
        for x in (-43.2, -42.2)]
BIAS_ROW = (-62.77, -62.47)
for k, dev in enumerate(xmrs):
    g = dev.shapes["poly"][0]
    low, high = sorted(dev.shapes["m1"], key=lambda b: b.bottom)
    if k == 0:
        box("poly", g.left - 0.45, BIAS_ROW[0], g.left + 0.05, BIAS_ROW[1])
        cx = g.left - 0.25
        top_net = "pgate"
    else:
        box("poly", g.right - 0.05, BIAS_ROW[0], g.right + 0.45, BIAS_ROW[1])
        cx = g.right + 0.25
        top_net = "vss"
    box("cont", cx - 0.08, sum(BIAS_ROW) / 2 - 0.08, cx + 0.08, sum(BIAS_ROW) / 2 + 0.08)
    box("m1", cx - 0.15, BIAS_ROW[0], cx + 0.15, BIAS_ROW[1])
    box("v1", cx - 0.095, sum(BIAS_ROW) / 2 - 0.095, cx + 0.095, sum(BIAS_ROW) / 2 + 0.095)
    if top_net == "pgate":
        hx = high.center().x
        box("m1", hx - 0.15, high.bottom - 0.07, hx + 0.15, high.top + 0.07)
        box("v1", hx - 0.095, high.center().y - 0.095, hx + 0.095, high.center().y + 0.095)
        branch(hx, high.center().y, TRUNK["pgate"])
    else:
        box("m1", high.left, high.bottom, -41.4, high.top)
        box("m1", -41.6, -61.3, -41.4, high.top)
box("m1", xmrs[0].shapes["m1"][0].left, min(b.bottom for b in xmrs[0].shapes["m1"]),
    max(b.right for b in xmrs[1].shapes["m1"]), min(b.top for b in xmrs[0].shapes["m1"]))

# sink of the level mirror
xmi = mos("nmos", 1.0, 3.0, 1, -41.0, -64.0)
bar = gate_bar(xmi, "top")
l_, r_ = xmi.strips()
box("m1", l_.left, l_.top, l_.right, -61.3)
pin(mid(r_), -63.65, -63.35)
branch(mid(r_), -63.5, TRUNK["sink"])
box("v1", bar.center().x - 0.095, bar.center().y - 0.095, bar.center().x + 0.095, bar.center().y + 0.095)
box("m2", TRACK_BIAS - 0.2, BIAS_ROW[0], bar.center().x + 0.15, BIAS_ROW[1])
stack(TRACK_BIAS - 0.2, BIAS_ROW[0], TRACK_BIAS + 0.2, BIAS_ROW[1], "m2", "m3")
box("m3", TRACK_BIAS - 0.2, BIAS_ROW[0], TRACK_BIAS + 0.2, BIAS_Y[1])

# threshold-tracking level diode, thick oxide, with its own substrate tie
xmd = mos("nmosHV", 12.0, 0.6, 1, -36.0, -79.0)
bar = gate_bar(xmd, "top")
l_, r_ = xmd.strips()
box("m1", r_.left, r_.top, r_.right, bar.bottom + 0.05)
box("m1", bar.right - 0.05, bar.bottom, r_.right, bar.top)
pin(mid(r_), -70.15, -69.85)
branch(mid(r_), -70.0, TRUNK["vgb"])
ptap(-37.8, -76.0, -36.8, -67.0)
box("m1", -37.6, -72.2, l_.right, -71.8)
box("m2", -37.6, -72.2, -SPINE_X + 0.5, -71.8)
cuts("v1", 0.19, 0.29, -37.55, -72.2, -37.05, -71.8)
stack(-SPINE_X - 0.5, -72.2, -SPINE_X + 0.5, -71.8, "m2", "m3")

# trunks
box("m3", TRUNK["sink"] - 0.15, -63.65, TRUNK["sink"] + 0.15, -48.67)
box("m3", TRUNK["pgate"] - 0.15, -59.56, TRUNK["pgate"] + 0.15, -48.03)
box("m3", TRUNK["vgb"] - 0.15, -70.15, TRUNK["vgb"] + 0.15, -44.6)

# ----------------------------------------------------------------------------
# Release delay
# ----------------------------------------------------------------------------
# MIM above the bias block, rhigh below the varactors beside the array; the
# MIM's lower plate stands 0.65 um from the coupling MIM's beside it, both
# wider than 10 um along more than 10 um (M5.f)
xch = Device("cmim", {"w": HOLD_C_W, "l": HOLD_C_L}, -46.75, -40.6)
plate = xch.shapes["tm1"][0]
box("tm1", plate.left, plate.top - 2.0, plate.left + 1.8, -13.6)
stack(plate.left, -15.3, plate.left + 1.8, -13.6, "m3", "tm1")
box("m3", TRUNK["delay"] - 0.15, -15.3, plate.left + 1.8, -13.6)
r = tab(xch, "bottom", -37.0, depth=0.8)
stack(*r, "m2", "m5")
box("m2", r[0], -41.8, -SPINE_X + 0.5, -41.4)
stack(-SPINE_X - 0.5, -41.8, -SPINE_X + 0.5, -41.4, "m2", "m3")

xrh = rhigh(0.5, HOLD_R_L, -46.6, -118.6, bends=HOLD_R_B)
a_end, b_end = sorted(xrh.strips(), key=lambda b: b.left)
stack(a_end.left, a_end.bottom - 0.07, a_end.right, a_end.top + 0.07, "m1", "m2")
box("m2", TRUNK["delay"] - 0.15, a_end.bottom - 0.07, a_end.right, a_end.top + 0.07)
stack(TRUNK["delay"] - 0.15, a_end.bottom - 0.07, TRUNK["delay"] + 0.15, a_end.top + 0.07, "m2", "m3")
box("m3", TRUNK["delay"] - 0.15, a_end.bottom - 0.07, TRUNK["delay"] + 0.15, -13.6)
PD_TRACK_X = b_end.center().x
stack(b_end.left, b_end.bottom - 0.07, b_end.right, b_end.top + 0.07, "m1", "m4")
pd_y = b_end.center().y

# ----------------------------------------------------------------------------
# Array, bit 3 nearest the varactors
# ----------------------------------------------------------------------------
ARRAY_Y = [-113.0, -106.0, -99.0, -92.0]    # bottom of each bit's switch
GATE_X = [0.0, -0.9, 1.8, -3.0]             # gate lines, clear of the switch taps below
JOG_Y = [-120.2, -119.4, -118.6, -117.8]
UNIT_X = 7.5                                # inner MIM edge of each side
UNIT_STEP = UNIT_SIDE + 0.6
ARRAY_TIE_X = 5.3
ARRAY_VSS_Y = (ARRAY_Y[0] - 1.8, ARRAY_Y[0] - 1.4)
# Metal3 tracks that cross the array rows: substrate spine, VDDC, bias; the
# rows' Metal3 stops 0.25 um short of them, since both are wider than 0.39 um
# over the row's height (M3.e)
ARRAY_KEEPOUT = [(SPINE_X - 0.75, SPINE_X + 0.75), (VDDC_X - 0.55, VDDC_X + 0.55),
                 (TRACK_BIAS_RIGHT - 0.55, TRACK_BIAS_RIGHT + 0.55)]


def switch_band(sign, inner, outer, y1, y2):
    """A switch node's row, stacked from Metal2 to the units' lower plates along its length.

    Metal3 and its cuts stop short of the tracks that cross the row.
    """
    spans = [(inner, outer)]
    for a, b in ARRAY_KEEPOUT:
        spans = [piece for lo, hi in spans
                 for piece in (((lo, min(hi, a)), (max(lo, b), hi)) if lo < b and a < hi else ((lo, hi),))
                 if piece[1] - piece[0] > 0.6]
    for lo, hi in spans:
        x1, x2 = sorted((sign * lo, sign * hi))
        stack(x1, y1, x2, y2, "m2", "m4")
    x1, x2 = sorted((sign * inner, sign * outer))
    box("m2", x1, y1, x2, y2)
    stack(x1, y1, x2, y2, "m4", "m5")


for bit, y in enumerate(ARRAY_Y):
    ng = 2 << bit
    width = mos_width(PAIR_L, ng)
    switch = mos("nmos", ARRAY_SW_W * (1 << bit), PAIR_L, ng, -width / 2, y)
    act = switch.active()
    rows = {"p": (y + act.height() / 2 + 0.15, y + act.height() - 0.15),
            "n": (y + 0.15, y + act.height() / 2 - 0.15)}
    for i, s in enumerate(switch.strips()):
        row = rows["p" if i % 2 == 0 else "n"]
        strip_via(s, row[0] + 0.05, row[1] - 0.05)
    box("m2", -UNIT_X - 0.4, rows["p"][0], act.right + 0.1, rows["p"][1])
    box("m2", act.left - 0.1, rows["n"][0], UNIT_X + 0.4, rows["n"][1])
    outer = UNIT_X + (1 << bit) * UNIT_STEP - 0.6
    for sign in (-1, 1):
        switch_band(sign, UNIT_X - 0.4, outer + 0.4, y + 0.15, y + act.height() - 0.15)
    gbar = gate_bar(switch, "bottom")
    gx = GATE_X[bit]
    INNER.append(("xarray_gate%d" % bit, "m3", gx, JOG_Y[bit] + 0.5))
    for side, sign in (("p", -1), ("n", 1)):
        INNER.append(("xarray_sw%d%s" % (bit, side), "m2", sign * UNIT_X, sum(rows[side]) / 2))
    stack(gx - 0.3, gbar.bottom, gx + 0.3, gbar.top, "m1", "m3")
    box("m3", gx - 0.15, JOG_Y[bit] - 0.2, gx + 0.15, gbar.top)

    # units, their top plates joined into one strip per side under a
    # TopMetal2 bar from the tank run, with TopVia2 along the whole strip
    for sign, run in ((-1, LEFT_RUN), (1, RIGHT_RUN)):
        plates = []
        for j in range(1 << bit):
            inner = UNIT_X + j * UNIT_STEP
            x = inner if sign > 0 else -inner - UNIT_SIDE
            plates.append(mim(UNIT_SIDE, x, y + 0.5).shapes["tm1"][0])
        low, high = plates[0].bottom, plates[0].top
        x1 = min([p.left for p in plates] + [run[0]])
        x2 = max([p.right for p in plates] + [run[1]])
        box("tm1", x1, low, x2, high)
        box("tm2", x1, low, x2, high)
        cuts("tv2", 0.9, 1.06, x1 + 0.5, low + 0.5, x2 - 0.5, high - 0.5)

        # bias resistor from the switch node to VDDC
        res = rhigh(ARRAY_RB_W, ARRAY_RB_L, sign * (UNIT_X + 0.5),
                    y + 5.0 if sign < 0 else y + 5.5, rotation=90 if sign < 0 else 270)
        inner_end, outer_end = sorted(res.strips(), key=lambda b: abs(b.center().x))
        stack(inner_end.left, inner_end.bottom, inner_end.right, inner_end.top, "m1", "m2")
        box("m2", inner_end.left, rows[side][1] - 0.3, inner_end.right, inner_end.top)
        stack(outer_end.left, outer_end.bottom, outer_end.right, outer_end.top, "m1", "m2")
        ry = outer_end.center().y
        box("m2", min(outer_end.left, sign * VDDC_X - 0.3), ry - 0.2,
            max(outer_end.right, sign * VDDC_X + 0.3), ry + 0.2)
        stack(sign * VDDC_X - 0.3, ry - 0.2, sign * VDDC_X + 0.3, ry + 0.2, "m2", "m3")

# substrate columns beside the switches
for sign in (-1, 1):
    x = sign * ARRAY_TIE_X
    ptap(x - 0.5, ARRAY_VSS_Y[0] - 0.3, x + 0.5, ARRAY_Y[3] + 6.0)
    stack(x - 0.4, ARRAY_VSS_Y[0], x + 0.4, ARRAY_VSS_Y[1], "m1", "m2")
    stack(sign * SPINE_X - 0.5, ARRAY_VSS_Y[0], sign * SPINE_X + 0.5, ARRAY_VSS_Y[1], "m2", "m3")
box("m2", -SPINE_X, ARRAY_VSS_Y[0], SPINE_X, ARRAY_VSS_Y[1])

# ----------------------------------------------------------------------------
# Logic row, PMOS above NMOS
# ----------------------------------------------------------------------------
NTAP_ROW = (-122.0, -121.0)
PMOS_Y = -127.2
NMOS_TOP = -130.2
GAP_MID = (PMOS_Y + NMOS_TOP) / 2
PTAP_ROW = (-135.8, -134.8)
PD_Y = (-137.0, -136.6)
VDDC_Y = (-116.5, -115.9)
EDGE = -139.5
LOGIC_LEFT, LOGIC_RIGHT = -56.0, 28.0

ntap(LOGIC_LEFT, NTAP_ROW[0], 12.0, NTAP_ROW[1])
box("nwell", -45.0, PMOS_Y - 0.6, 12.0, NTAP_ROW[1])
ptap(LOGIC_LEFT, PTAP_ROW[0], LOGIC_RIGHT, PTAP_ROW[1])


def to_ntap(strip):
    box("m1", strip.left, strip.top, strip.right, NTAP_ROW[0] + 0.1)


def to_ptap(strip):
    box("m1", strip.left, PTAP_ROW[1] - 0.1, strip.right, strip.bottom)


def joined_gate(p_dev, n_dev, x):
    """Poly across the gap between a PMOS and an NMOS, input pad on Metal2 at the left."""
    gates = p_dev.gates() + [g for g in n_dev.shapes["poly"] if g.bottom < n_dev.active().top]
    left = min(g.center().x for g in gates) - 0.22
    right = max(g.center().x for g in gates) + 0.22
    box("poly", left, NMOS_TOP + 0.10, right, PMOS_Y - 0.10)
    gx = gates[0].center().x
    box("cont", gx - 0.08, GAP_MID - 0.08, gx + 0.08, GAP_MID + 0.08)
    box("m1", x - 0.5, GAP_MID - 0.2, gx + 0.2, GAP_MID + 0.2)
    stack(x - 0.5, GAP_MID - 0.2, x - 0.1, GAP_MID + 0.2, "m1", "m2")
    return x - 0.3


def inverter(x, wp, wn):
    p_dev = mos("pmos", wp, PAIR_L, 1, x, PMOS_Y)
    n_dev = mos("nmos", wn, PAIR_L, 1, x, NMOS_TOP - wn)
    to_ntap(p_dev.strips()[0])
    to_ptap(n_dev.strips()[0])
    pin = joined_gate(p_dev, n_dev, x)
    pd_, nd = p_dev.strips()[1], n_dev.strips()[1]
    strip_via(pd_, PMOS_Y + 0.3, PMOS_Y + 0.7)
    strip_via(nd, NMOS_TOP - min(wn, 1.0) + 0.05, NMOS_TOP - 0.05)
    out = nd.center().x
    box("m2", out - 0.15, NMOS_TOP - min(wn, 1.0) + 0.05, out + 0.15, PMOS_Y + 0.7)
    return pin, out


def to_pd(x):
    box("m2", x - 0.2, PD_Y[0], x + 0.2, GAP_MID)
    stack(x - 0.2, PD_Y[0], x + 0.2, PD_Y[1], "m2", "m3")


# PD up the left edge to the varactor bias's release delay
# on Metal4, over the Metal3 of the footer driver's output
pd_left = PD_TRACK_X - 0.2
stack(PD_TRACK_X - 0.2, PD_Y[0], PD_TRACK_X + 0.2, PD_Y[1], "m3", "m4")
box("m4", PD_TRACK_X - 0.2, PD_Y[0], PD_TRACK_X + 0.2, pd_y + 0.2)

# footer driver
pin, pdb_x = inverter(-40.0, DRV_P_W, DRV_N_W)
to_pd(pin)
PDB_Y = (NMOS_TOP + 0.2, NMOS_TOP + 0.6)
stack(pdb_x - 0.2, PDB_Y[0], pdb_x + 0.2, PDB_Y[1], "m2", "m3")

box("m3", pd_left, PD_Y[0], 18.0, PD_Y[1])

# array drivers, two inverters per bit
code_x = []
for bit in range(4):
    xa = -14.0 + 6.0 * bit
    pin_a, out_a = inverter(xa, INV_P_W, INV_N_W)
    pin_b, out_b = inverter(xa + 2.5, INV_P_W, INV_N_W)
    box("m2", out_a - 0.15, GAP_MID - 0.2, pin_b, GAP_MID + 0.2)
    box("m2", pin_a - 0.2, EDGE, pin_a + 0.2, GAP_MID)
    code_x.append(pin_a)
    jy = JOG_Y[bit]
    box("m2", out_b - 0.15, PMOS_Y + 0.3, out_b + 0.15, jy + 0.2)
    stack(out_b - 0.2, jy - 0.2, out_b + 0.2, jy + 0.2, "m2", "m4")
    gx = GATE_X[bit]
    box("m4", min(out_b, gx) - 0.2, jy - 0.2, max(out_b, gx) + 0.2, jy + 0.2)
    stack(gx - 0.2, jy - 0.2, gx + 0.2, jy + 0.2, "m3", "m4")

# IBIAS switch in an n-well of its own on IBIAS, bias pull-down under it
x = 18.0
msp = mos("pmos", SWP_W, SWP_L, SWP_NG, x, PMOS_Y)
mpd = mos("nmos", PULL_W, PAIR_L, 1, x, NMOS_TOP - PULL_W)
msp_act = msp.active()
box("nwell", msp_act.left - 0.6, PMOS_Y - 0.6, msp_act.right + 0.6, PMOS_Y + SWP_W / SWP_NG + 1.84)
ntap(msp_act.left - 0.3, msp_act.top + 0.6, msp_act.right + 0.3, msp_act.top + 1.6)
pin = joined_gate(msp, mpd, x)
to_pd(pin)
to_ptap(mpd.strips()[0])
IB_ROW = (PMOS_Y + SWP_W / SWP_NG / 2 + 0.15, PMOS_Y + SWP_W / SWP_NG - 0.15)
BI_ROW = (PMOS_Y + 0.15, PMOS_Y + SWP_W / SWP_NG / 2 - 0.15)
for i, s in enumerate(msp.strips()):
    if i % 2 == 0:
        box("m1", s.left, s.top, s.right, msp_act.top + 0.7)
        strip_via(s, IB_ROW[0] + 0.05, IB_ROW[1] - 0.05)
    else:
        strip_via(s, BI_ROW[0] + 0.05, BI_ROW[1] - 0.05)
md = mpd.strips()[1]
strip_via(md, NMOS_TOP - PULL_W + 0.2, NMOS_TOP - 0.2)
box("m2", md.center().x - 0.15, NMOS_TOP - PULL_W + 0.2, md.center().x + 0.15, BI_ROW[1])

x = 14.8
msn = mos("nmos", SWN_W, PAIR_L, 1, x, NMOS_TOP - SWN_W)
bar = gate_bar(msn, "top", 0.45, 0.0)
stack(x - 0.25, PDB_Y[0], x + 0.15, PDB_Y[1], "m1", "m3")
box("m3", TRACK_PDB - 0.2, PDB_Y[0], x + 0.15, PDB_Y[1])
box("m3", TRACK_PDB - 0.2, PDB_Y[0], TRACK_PDB + 0.2, pdb_y + 0.25)
n0, n1 = msn.strips()
mid = NMOS_TOP - SWN_W / 2
ib_x = n0.center().x
stack(ib_x - 0.17, mid - 0.25, ib_x + 0.17, mid + 0.25, "m1", "m4")
strip_via(n1, mid - 0.2, mid + 0.2)
bx = n1.center().x
box("m2", bx - 0.1, mid - 0.2, bx + 0.1, BI_ROW[1])
box("m2", bx - 0.1, BI_ROW[0], msp_act.right + 0.4, BI_ROW[1])
box("m2", ib_x - 0.17, IB_ROW[0], msp_act.right, IB_ROW[1])
stack(ib_x - 0.17, IB_ROW[0], ib_x + 0.17, IB_ROW[1], "m2", "m4")
box("m4", ib_x - 0.17, mid - 0.25, ib_x + 0.17, IB_ROW[1])
IBIAS_X = 36.0
box("m4", ib_x - 0.17, mid - 0.25, IBIAS_X, mid + 0.25)

# bias up the right side to the gate resistors
stack(msp_act.right - 0.4, BI_ROW[0], msp_act.right + 0.4, BI_ROW[1], "m2", "m4")
box("m4", msp_act.right - 0.4, BI_ROW[0], TRACK_BIAS_RIGHT + 0.3, BI_ROW[1])
stack(TRACK_BIAS_RIGHT - 0.3, BI_ROW[0], TRACK_BIAS_RIGHT + 0.3, BI_ROW[1], "m3", "m4")
box("m3", TRACK_BIAS_RIGHT - 0.3, BI_ROW[0], TRACK_BIAS_RIGHT + 0.3, BIAS_Y[1])
stack(TRACK_BIAS_RIGHT - 0.3, BIAS_Y[0], TRACK_BIAS_RIGHT + 0.3, BIAS_Y[1], "m2", "m3")
box("m3", TRACK_BIAS - 0.2, BIAS_Y[0], TRACK_BIAS + 0.2, cd_y + 0.82)
stack(TRACK_BIAS - 0.2, BIAS_Y[0], TRACK_BIAS + 0.2, BIAS_Y[1], "m2", "m3")

# ----------------------------------------------------------------------------
# Rails, spines and tank buses
# ----------------------------------------------------------------------------
for sign in (-1, 1):
    x = sign * SPINE_X
    # the left spine stops above the logic row, whose inputs cross beneath it
    box("m3", x - 0.5, PTAP_ROW[0] if sign > 0 else ARRAY_VSS_Y[0], x + 0.5, cd_y + 0.4)
    for row in ((PTAP_ROW,) if sign > 0 else ()) + (VAR_TIE, PAIR_LOW_TIE, PAIR_TIE, FOOT_TIE):
        stack(x - 0.4, row[0] + 0.15, x + 0.4, row[1] - 0.15, "m1", "m3")
    vx = sign * VDDC_X
    box("m3", vx - 0.3, VDDC_Y[0], vx + 0.3, ARRAY_Y[3] + 5.7)
    stack(vx - 0.3, VDDC_Y[0], vx + 0.3, VDDC_Y[1], "m3", "m4")
box("m4", -VDDC_X - 0.3, VDDC_Y[0], VDDC_X + 0.3, VDDC_Y[1])
box("m3", VDDC_X - 0.3, EDGE, VDDC_X + 0.3, VDDC_Y[0])
# TopMetal1 under each run, 1.7 um clear of the VSS plate, with TopVia2 along
run_cuts = []
for run in (LEFT_RUN, RIGHT_RUN):
    box("tm2", run[0], ARRAY_Y[0], run[1], CORE_TOP)
    x1, x2 = (run[0], -TANK_RUN[0] - 0.9) if run[0] < 0 else (TANK_RUN[0] + 0.9, run[1])
    box("tm1", x1, ARRAY_Y[0], x2, CORE_TOP)
    run_cuts.append((x1 + 0.5, ARRAY_Y[0] + 0.5, x2 - 0.5, CORE_TOP - 0.5))

# run cuts only where no MIM's or array strip's TopVia2 already stands
placed = db.Region(top.begin_shapes_rec(draw.index["tv2"]))
keep = placed.sized(int(1.06 / layout.dbu))
for x1, y1, x2, y2 in run_cuts:
    nx, ny = int((x2 - x1 - 0.9) / 1.96) + 1, int((y2 - y1 - 0.9) / 1.96) + 1
    for i in range(nx):
        for j in range(ny):
            x, y = round((x1 + i * 1.96) * 200) / 200, round((y1 + j * 1.96) * 200) / 200
            cut = db.Box(int(round(x / layout.dbu)), int(round(y / layout.dbu)),
                         int(round((x + 0.9) / layout.dbu)), int(round((y + 0.9) / layout.dbu)))
            if keep.interacting(db.Region(cut)).is_empty():
                box("tv2", x, y, x + 0.9, y + 0.9)

# supply and input pins along the bottom edge
stack(LOGIC_LEFT + 0.2, NTAP_ROW[0] + 0.15, LOGIC_LEFT + 1.0, NTAP_ROW[1] - 0.15, "m1", "m3")
box("m3", LOGIC_LEFT + 0.2, EDGE, LOGIC_LEFT + 1.0, NTAP_ROW[1] - 0.15)
stack(23.6, PTAP_ROW[0] + 0.15, 24.4, PTAP_ROW[1] - 0.15, "m1", "m3")
box("m3", 23.6, EDGE, 24.4, PTAP_ROW[1] - 0.15)
box("m3", -42.2, EDGE, -41.8, PD_Y[1])
box("m3", TRACK_VTUNE - 0.2, EDGE, TRACK_VTUNE + 0.2, VTUNE_Y[1])

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
PINS = [
    ("tankp", "tm2", sum(LEFT_RUN) / 2, CORE_TOP - 4.0),
    ("tankn", "tm2", sum(RIGHT_RUN) / 2, CORE_TOP - 4.0),
    ("vss", "tm1", 0.0, CORE_TOP - 0.5),
    ("vdd12", "m3", LOGIC_LEFT + 0.6, EDGE + 0.3),
    ("vss", "m3", 24.0, EDGE + 0.3),
    ("vddc", "m3", VDDC_X, EDGE + 0.3),
    ("ibias", "m4", IBIAS_X - 0.3, mid),
    ("pd", "m3", -42.0, EDGE + 0.3),
    ("vtune", "m3", TRACK_VTUNE, EDGE + 0.3),
] + [("code%d" % bit, "m2", x, EDGE + 0.3) for bit, x in enumerate(code_x)]
for net, layer, x, y in PINS:
    label(net, layer, x, y, port=True)

# inner nets that the benches probe, named as the extraction names them
INNER += [
    ("gatep", "m3", first, PAIR_Y + sum(GATEP_ROW) / 2),
    ("gaten", "m3", first, PAIR_Y + sum(GATEN_ROW) / 2),
    ("cs", "m2", 0.0, PAIR_Y + sum(CS_ROW) / 2),
    ("bias", "m2", 0.0, sum(BIAS_Y) / 2),
    ("pdb", "m3", TRACK_PDB, 0.0),
    ("xfooter_gate", "m2", 0.0, foot_bar.center().y),
    ("xbias_drain", "m2", rep_drain, PAIR_Y - 2.0),
    ("xvar_vgb", "m3", VGB_LABEL[0], VGB_LABEL[1]),
]
for net, layer, x, y in INNER:
    label(net, layer, x, y)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
draw.write(GDS)
draw.picture(GDS, PNG, 520, 760, __file__)
