"""SG13G2 layer numbers and the design rules that the generators draw to, in nm."""

# GDS (layer, datatype) of each drawn layer; pins on datatype 2, labels on 25
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

CONT = 160
CONT_SPACE = 180         # Cnt.b
CONT_ACTIV = 70          # Cnt.c
CONT_POLY = 70           # Cnt.d
POLY_CONT_ACTIV = 140    # Cnt.e
CONT_GATE = 110          # Cnt.f
POLY_ACTIV = 70          # Gat.d
POLY_SPACE = 180         # Gat.b
ENDCAP = 180             # Gat.c
ACTIV_SPACE = 210        # Act.b
ACTIV_MIN_WIDTH = 150    # Act.a, the kit's least transistor width
M1_SPACE = 180           # M1.b
M1_END = 50              # M1.c1
M1_AREA = 90000          # M1.d, in nm2
VIA = 190                # V1.a, Vn.a
VIA_SPACE = 220          # V1.b
MAGIC_VIA_GAP = 230      # above the gap that Magic's GDS input closes between cuts
M2_SPACE = 210           # Mn.b
M2_AREA = 144000         # M2.d and M3.d, in nm2
NWELL_NPLUS = 310        # NW.d
NWELL_PPLUS = 310        # NW.c
NWELL_TIE = 240          # NW.e
NWELL_PTAP = 240         # NW.f
NWELL_SPACE_OTHER = 1800 # NW.b1, between wells on different nets
PSD_PPLUS_NWELL = 180    # pSD.c
PSD_PGATE = 300          # pSD.i
PSD_NGATE = 300          # pSD.j
PSD_WIDTH = 310          # pSD.a and pSD.b
PSD_TIE = 30             # pSD.c1 around a substrate tie, pSD.d1 from an NWell tie
M1_WIDE_SPACE = 220      # M1.e
VIA_END = 50             # V1.c1
VIA_SIDE = 10            # V1.c
METAL_VIA_SIDE = 5       # M2.c, M3.c: Metal2 and Metal3 around a via
LATCH_UP = 20000         # LU.a, any P+ Activ in NWell to its nearest NWell tie

PAD = CONT + 2 * CONT_ACTIV          # square Activ or poly around one contact
EDGE = ACTIV_SPACE // 2              # Activ kept this far inside the pitch, so mirrors keep Act.b
