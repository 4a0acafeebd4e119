"""sky130 layout rules the drawing library builds to, in grid units (1 DU = 0.005 um).

These are the process rules as Magic's sky130A.tech and the kit's KLayout deck
sky130A_mr.drc state them (rule name in the comment); the row template numbers
(rails, implant edges) come from template/sky130_hd.toml instead.
"""
from .geom import du

POLY_W = du(0.15)        # poly.1a, and minimum L of nfet_01v8 / pfet_01v8_hvt
POLY_SP = du(0.21)       # poly.2
POLY_EXT = du(0.13)      # poly.8: poly past diffusion
POLY_DIFF_SP = du(0.075) # poly.4: poly to diffusion
DIFF_EXT = du(0.25)      # poly.7: diffusion past gate (end of a chain)
DIFF_SP = du(0.27)       # difftap.3
LICON = du(0.17)         # licon.1
GATE_LICON = du(0.05)    # licon.11 in standard cells (Magic: scnfet/scpfet 0.05)
GATE_LICON_STD = du(0.055)  # licon.11 outside the standard-cell device types
DIFF_ENC = du(0.04)      # licon.5a: diffusion around licon
DIFF_ENC_END = du(0.06)  # licon.5c: in one direction
PC_ENC = du(0.05)        # licon.8: poly around poly licon
PC_ENC_END = du(0.08)    # licon.8a: in one direction
PC_DIFF_SP = du(0.19)    # licon.9 / Magic "pc alldiff 190"
PC_PDIFF_SP = du(0.235)  # Magic "pc allpdifflv 235"
LI_W = du(0.17)          # li.1
LI_SP = du(0.17)         # li.3
LI_ENC_END = du(0.08)    # li.5: li1 past a licon in one direction
LI_AREA = 0.0561         # li.6 (um2)
MCON = du(0.17)          # ct.1
MCON_SP = du(0.19)       # ct.2
M1_W = du(0.14)          # m1.1
M1_SP = du(0.14)         # m1.2
M1_ENC = du(0.03)        # m1.4: met1 around mcon
M1_ENC_END = du(0.06)    # m1.5: in one direction
M1_AREA = 0.083          # m1.6 (um2)
VIA1 = du(0.15)          # via.1a
M1_ENC_VIA1 = du(0.055)  # via.5a (one direction), 0.085 m1 around via is the safe choice
M2_W = du(0.14)          # m2.1
NWELL_ENC_PDIFF = du(0.18)  # diff/tap.8
NWELL_SP_NDIFF = du(0.34)   # diff/tap.9
