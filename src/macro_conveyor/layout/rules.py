# ---------------------------------------------------------------------------
# rules.py  sky130A layers and the drawing rules used here
# ---------------------------------------------------------------------------

# GDS layer and datatype.
NWELL    = (64, 20)
DIFF     = (65, 20)
TAP      = (65, 44)
POLY     = (66, 20)
LICON    = (66, 44)
LI       = (67, 20)
MCON     = (67, 44)
MET1     = (68, 20)
MET1_PIN = (68, 16)
VIA1     = (68, 44)
MET2     = (69, 20)
MET2_PIN = (69, 16)
VIA2     = (69, 44)
MET3     = (70, 20)
MET3_PIN = (70, 16)
VIA3     = (70, 44)
MET4     = (71, 20)
CAPM     = (89, 44)
NSDM     = (93, 44)
PSDM     = (94, 20)

# Drawing rules in nm. Each is the kit's rule or a rounder value above it.
GRID              = 5
LICON_SIZE        = 170
LICON_PITCH       = 340     # licon.2 spacing 170
TAP_WIDTH         = 410     # licon 170 with 120 of tap on each side
LI_WIDTH          = 330     # li.5 enclosure 80 on both sides
MCON_SIZE         = 170
MCON_PITCH        = 360     # ct.2 spacing 190
MET1_RING_WIDTH   = 330     # m1.5 enclosure 60 on both sides
IMPLANT_ENCLOSURE = 125     # nsdm and psdm around tap
NWELL_ENCLOSURE   = 180     # nwell around tap and p diffusion
VIA1_SIZE         = 150
VIA_PAD           = 320     # via.5a and m2.5 enclosure 85 on every side
TRACK_WIDTH       = 320
TRACK_PITCH       = 600     # m2.2 spacing 140, kept wide
JOG_PITCH         = 700
DIFF_SPACING      = 300     # difftap.3 is 270
STUB_CLEARANCE    = 500     # from a device edge to the first track centre
ROW_GAP           = 800     # between one row's last track and the next row's first
RING_CLEARANCE    = 700     # from the drawn devices and wires to the ring's inner edge
RING_CONTACT_STEP = 4080    # licon and mcon along rings and strips, a node of extracted R each
VIA2_SIZE         = 200
VIA2_PAD          = 500     # via2.5 and m3.4 enclosure 85 and 65, kept wide
VIA3_SIZE         = 200
VIA3_PAD          = 600     # via3.5 and m4.3 enclosure 90 and 65, kept wide
TRUNK_WIDTH       = 500     # vertical met3 wires of the top cell
TRUNK_PITCH       = 1200    # m3.2 spacing 300, kept wide
BLOCK_GAP         = 3000    # between the blocks of the top cell; nwell.2a is 1270
CHANNEL_CLEARANCE = 2000    # from the blocks to the first trunk


def snap(value):
    return int(round(value / GRID)) * GRID
