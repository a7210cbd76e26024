"""SG13G2 rule values used by the klayout.db drawing code (micrometres).

Each value names its rule in SG13G2 Layout Rules (IHP, open source, Rev. 0.4);
the section is given per group.  The kit's DRC deck is the judge: these are
the values the generator draws to, never a substitute for the deck.
"""

# Section 5.5 Activ
ACT_SPACE = 0.21        # Act.b
ACT_SD_EXT = 0.23       # Act.c
ACT_AREA = 0.122        # Act.d

# Section 5.8 GatPoly
GAT_SPACE = 0.18        # Gat.b
GAT_ENDCAP = 0.18       # Gat.c
GAT_TO_ACT = 0.07       # Gat.d
GAT_AREA = 0.09         # Gat.e

# Section 5.10 pSD
PSD_ENC_ACT_NW = 0.18   # pSD.c
PSD_TO_NACT_NW = 0.03   # pSD.d1
PSD_TO_NACT = 0.18      # pSD.d
PSD_ENC_PGATE = 0.30    # pSD.i
PSD_TO_NGATE = 0.30     # pSD.j

# Section 5.1 NWell
NW_ENC_PACT = 0.31      # NW.c
NW_TO_NACT = 0.31       # NW.d
NW_ENC_NTAP = 0.24      # NW.e
NW_TO_PTAP = 0.24       # NW.f

# Section 5.14 Cont
CNT = 0.16              # Cnt.a
CNT_SPACE = 0.18        # Cnt.b
CNT_ACT_ENC = 0.07      # Cnt.c
CNT_GAT_ENC = 0.07      # Cnt.d
CNT_GAT_TO_ACT = 0.14   # Cnt.e
CNT_ACT_TO_GAT = 0.11   # Cnt.f

# Section 5.16 Metal1
M1_W = 0.16             # M1.a
M1_SPACE = 0.18         # M1.b
M1_ENDCAP_CNT = 0.05    # M1.c1
M1_AREA = 0.09          # M1.d

# Section 5.17 Metal(n)
M2_W = 0.20             # Mn.a
M2_SPACE = 0.21         # Mn.b
M2_AREA = 0.144         # Mn.d

# Section 5.19 Via1
V1 = 0.19               # V1.a
V1_SPACE = 0.22         # V1.b
V1_M1_ENDCAP = 0.05     # V1.c1
V1_M2_ENDCAP = 0.05     # Mn.c1 (Metal2 endcap enclosure of Via1)
