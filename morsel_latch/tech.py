"""SG13G2 layers and the layout rules the generators draw to.

Rule values come from the SG13G2 Layout Rules of the IHP open PDK, and each
group names its section of that document. Layer numbers are those of the
PDK's GDS layer map, which the kit's DRC deck reads.
"""

DBU = 0.001
GRID = 0.005

# layer and datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
PRBOUNDARY = (189, 0)

DRAWN_LAYERS = {
    "Activ": ACTIV,
    "GatPoly": GATPOLY,
    "Cont": CONT,
    "nSD": NSD,
    "Metal1": METAL1,
    "Metal2": METAL2,
    "pSD": PSD,
    "Via1": VIA1,
    "Via2": VIA2,
    "Metal3": METAL3,
    "NWell": NWELL,
}

PIN_LAYERS = {
    METAL1: (METAL1_PIN, METAL1_TEXT),
    METAL2: (METAL2_PIN, METAL2_TEXT),
    METAL3: (METAL3_PIN, METAL3_TEXT),
}

# NWell, section 5.1
NWELL_WIDTH = 0.62  # NW.a
NWELL_SPACE = 0.62  # NW.b
NWELL_ENCLOSE_PACTIV = 0.31  # NW.c
NWELL_SPACE_NACTIV = 0.31  # NW.d
NWELL_ENCLOSE_NTAP = 0.24  # NW.e
NWELL_SPACE_PTAP = 0.24  # NW.f

# Activ, section 5.5
ACTIV_WIDTH = 0.15  # Act.a
ACTIV_SPACE = 0.21  # Act.b

# GatPoly, section 5.8
POLY_WIDTH = 0.13  # Gat.a
POLY_SPACE = 0.18  # Gat.b
POLY_ENDCAP = 0.18  # Gat.c
POLY_SPACE_ACTIV = 0.07  # Gat.d
POLY_AREA = 0.09  # Gat.e

# pSD, section 5.10
PSD_WIDTH = 0.31  # pSD.a
PSD_SPACE = 0.31  # pSD.b
PSD_ENCLOSE_PACTIV_NWELL = 0.18  # pSD.c
PSD_ENCLOSE_PACTIV_PWELL = 0.03  # pSD.c1
PSD_SPACE_NACTIV = 0.18  # pSD.d
PSD_ENCLOSE_PGATE = 0.30  # pSD.i
PSD_SPACE_NGATE = 0.30  # pSD.j

# Cont, section 5.14
CONT_SIZE = 0.16  # Cnt.a
CONT_SPACE = 0.18  # Cnt.b
CONT_SPACE_LARGE_ARRAY = 0.20  # Cnt.b1
ACTIV_ENCLOSE_CONT = 0.07  # Cnt.c
POLY_ENCLOSE_CONT = 0.07  # Cnt.d
POLY_CONT_SPACE_ACTIV = 0.14  # Cnt.e
CONT_SPACE_POLY = 0.11  # Cnt.f
PSD_SPACE_NCONT = 0.09  # Cnt.g1
PSD_OVERLAP_PCONT = 0.09  # Cnt.g2

# Metal1, section 5.16
METAL1_WIDTH = 0.16  # M1.a
METAL1_SPACE = 0.18  # M1.b
METAL1_ENDCAP_CONT = 0.05  # M1.c1
METAL1_AREA = 0.09  # M1.d
METAL1_WIDE = 0.30  # M1.e, width above which the wide space applies
METAL1_WIDE_SPACE = 0.22  # M1.e

# Metal2 to Metal5, section 5.17
METALN_WIDTH = 0.20  # M2.a
METALN_SPACE = 0.21  # M2.b
METALN_ENDCAP_VIA = 0.05  # M2.c1
METALN_AREA = 0.144  # M2.d
METALN_WIDE = 0.39  # M2.e
METALN_WIDE_SPACE = 0.24  # M2.e

# Via1, section 5.19, and Via2 to Via4, section 5.20
VIA_SIZE = 0.19  # V1.a
VIA_SPACE = 0.22  # V1.b
METAL1_ENCLOSE_VIA1 = 0.01  # V1.c
METAL1_ENDCAP_VIA1 = 0.05  # V1.c1
METALN_ENCLOSE_VIA = 0.005  # V2.c

# latch-up, section 7.2
LATCHUP_TIE_DISTANCE = 20.0  # LU.a and LU.b

# upper metals, IND and block layers, section 2
NSD_BLOCK = (7, 21)
IND = (27, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# Metal1 wide lines, section 5.16
METAL1_WIDE_RUN = 1.0  # M1.e, parallel run above which the wide space applies
METAL1_HUGE = 10.0  # M1.f, width above which the huge space applies
METAL1_HUGE_RUN = 10.0  # M1.f
METAL1_HUGE_SPACE = 0.60  # M1.f

# Metal2 to Metal5 wide lines, section 5.17
METALN_WIDE_RUN = 1.0  # M2.e
METALN_HUGE = 10.0  # M2.f
METALN_HUGE_RUN = 10.0  # M2.f
METALN_HUGE_SPACE = 0.60  # M2.f

# TopMetal2 wide lines, section 5.25
TOPMETAL2_WIDE = 5.0  # TM2.bR, not checked inside IND
TOPMETAL2_WIDE_RUN = 50.0  # TM2.bR
TOPMETAL2_WIDE_SPACE = 5.0  # TM2.bR
