"""SG13G2 rule values the generators draw to (micrometres; areas in um^2).

The one table of kit rule values in the project: the klayout.db drawing code
reads the names at the bottom, and lclayout's technology file
(axle/lclayout_tech.py) loads this file by path.  Keys are the names of the
kit's DRC deck table; tests/test_lclayout.py compares every entry with it.
Rules from SG13G2 Layout Rules (IHP, open source, Rev. 0.4).  The kit's DRC
deck is the judge: these are the values drawn to, never a substitute for it.
"""

RULES_UM = {
    "NW_b": 0.62,    # NW.b  min. NWell space or notch, Section 5.1
    "NW_c": 0.31,    # NW.c  min. NWell enclosure of P+Activ, Section 5.1
    "NW_d": 0.31,    # NW.d  min. NWell space to external N+Activ, Section 5.1
    "NW_e": 0.24,    # NW.e  min. NWell enclosure of NWell tie, Section 5.1
    "NW_f": 0.24,    # NW.f  min. NWell space to substrate tie, Section 5.1
    "Act_b": 0.21,   # Act.b min. Activ space or notch, Section 5.5
    "Act_c": 0.23,   # Act.c min. Activ drain/source extension, Section 5.5
    "Act_d": 0.122,  # Act.d min. Activ area, Section 5.5
    "Gat_a": 0.13,   # Gat.a min. GatPoly width, Section 5.8
    "Gat_a1": 0.13,  # Gat.a1 min. GatPoly width for 1.2 V NFET channel, Section 5.8
    "Gat_a2": 0.13,  # Gat.a2 min. GatPoly width for 1.2 V PFET channel, Section 5.8
    "Gat_b": 0.18,   # Gat.b min. GatPoly space or notch, Section 5.8
    "Gat_c": 0.18,   # Gat.c min. GatPoly extension over Activ (end cap), Section 5.8
    "Gat_d": 0.07,   # Gat.d min. GatPoly space to Activ, Section 5.8
    "Gat_e": 0.09,   # Gat.e min. GatPoly area, Section 5.8
    "pSD_b": 0.31,   # pSD.b min. pSD space or notch, Section 5.10
    "pSD_c": 0.18,   # pSD.c min. pSD enclosure of P+Activ in NWell, Section 5.10
    "pSD_d": 0.18,   # pSD.d min. pSD space to unrelated N+Activ in PWell, Section 5.10
    "pSD_d1": 0.03,  # pSD.d1 min. pSD space to N+Activ in NWell, Section 5.10
    "pSD_i": 0.30,   # pSD.i min. pSD enclosure of PFET gate, Section 5.10
    "pSD_j": 0.30,   # pSD.j min. pSD space to NFET gate, Section 5.10
    "Cnt_a": 0.16,   # Cnt.a min. and max. Cont width, Section 5.14
    "Cnt_b": 0.18,   # Cnt.b min. Cont space, Section 5.14
    "Cnt_c": 0.07,   # Cnt.c min. Activ enclosure of Cont, Section 5.14
    "Cnt_d": 0.07,   # Cnt.d min. GatPoly enclosure of Cont, Section 5.14
    "Cnt_e": 0.14,   # Cnt.e min. Cont on GatPoly space to Activ, Section 5.14
    "Cnt_f": 0.11,   # Cnt.f min. Cont on Activ space to GatPoly, Section 5.14
    "M1_a": 0.16,    # M1.a min. Metal1 width, Section 5.16
    "M1_b": 0.18,    # M1.b min. Metal1 space or notch, Section 5.16
    "M1_c1": 0.05,   # M1.c1 min. Metal1 endcap enclosure of Cont, Section 5.16
    "M1_d": 0.09,    # M1.d min. Metal1 area, Section 5.16
    "M1_e": 0.22,    # M1.e min. space of Metal1 wider than 0.30 um (the rails), Section 5.16
    "Mn_a": 0.20,    # Mn.a min. Metal(n) width, Section 5.17
    "Mn_b": 0.21,    # Mn.b min. Metal(n) space or notch, Section 5.17
    "Mn_c": 0.005,   # Mn.c min. Metal(n) enclosure of Via(n-1), Section 5.17
    "Mn_d": 0.144,   # Mn.d min. Metal(n) area, Section 5.17
    "V1_a": 0.19,    # V1.a min. and max. Via1 width, Section 5.19
    "V1_b": 0.22,    # V1.b min. Via1 space, Section 5.19
    "V1_c": 0.01,    # V1.c min. Metal1 enclosure of Via1, Section 5.19
    "V1_c1": 0.05,   # V1.c1 min. Metal1 endcap enclosure of Via1, Section 5.19
}

# Mn.c1 (min. Metal(n) endcap enclosure of Via(n-1), Section 5.17) is not in
# the deck's table, so it stands outside RULES_UM.
M2_ENDCAP_V1 = 0.05

# names the klayout.db drawing code uses
ACT_SPACE = RULES_UM["Act_b"]
ACT_SD_EXT = RULES_UM["Act_c"]
ACT_AREA = RULES_UM["Act_d"]
GAT_SPACE = RULES_UM["Gat_b"]
GAT_ENDCAP = RULES_UM["Gat_c"]
GAT_TO_ACT = RULES_UM["Gat_d"]
PSD_ENC_ACT_NW = RULES_UM["pSD_c"]
PSD_ENC_PGATE = RULES_UM["pSD_i"]
NW_ENC_PACT = RULES_UM["NW_c"]
NW_ENC_NTAP = RULES_UM["NW_e"]
NW_TO_PTAP = RULES_UM["NW_f"]
CNT = RULES_UM["Cnt_a"]
CNT_SPACE = RULES_UM["Cnt_b"]
CNT_ACT_ENC = RULES_UM["Cnt_c"]
CNT_GAT_ENC = RULES_UM["Cnt_d"]
CNT_GAT_TO_ACT = RULES_UM["Cnt_e"]
CNT_ACT_TO_GAT = RULES_UM["Cnt_f"]
M1_W = RULES_UM["M1_a"]
M1_SPACE = RULES_UM["M1_b"]
M1_ENDCAP_CNT = RULES_UM["M1_c1"]
M1_WIDE_SPACE = RULES_UM["M1_e"]
M1_AREA = RULES_UM["M1_d"]
M2_W = RULES_UM["Mn_a"]
M2_SPACE = RULES_UM["Mn_b"]
M2_AREA = RULES_UM["Mn_d"]
V1_SPACE = RULES_UM["V1_b"]
V1 = RULES_UM["V1_a"]
V1_M1_SIDE = RULES_UM["V1_c"]
V1_M1_ENDCAP = RULES_UM["V1_c1"]
V1_M2_SIDE = RULES_UM["Mn_c"]
