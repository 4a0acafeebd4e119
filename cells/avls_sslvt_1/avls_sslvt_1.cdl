* avls_sslvt_1: two-stage single-supply up-converter, X = A (A at a reduced swing)
* MD, diode-connected nfet (two fingers): VV = VPWR - Vgs(MD) feeds stage one (MP1, MP2)
* stage one: 8 input nfet fingers MN1 (nfet_01v8_lvt) against the hvt pull-up MP1 on VV: n1 = not A
* inverter on VV: n2 = A; second stage: MNA/MNB with cross-coupled MPA/MPB (L = 1.0)
* output inverter MNO/MPO
.SUBCKT avls_sslvt_1 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
XMD0 VV VPWR VPWR VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMD1 VV VPWR VPWR VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1_0 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15
XMN1_1 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15
XMN1_2 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15
XMN1_3 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15
XMN1_4 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15
XMN1_5 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15
XMN1_6 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15
XMN1_7 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.515 l=0.15
XMP1 n1 A VV VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 n2 n1 VV VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNA p n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB q n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA p q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMPB q p VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMNO X q VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPO X q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS avls_sslvt_1
