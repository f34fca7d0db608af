* nand2_1: two-input NAND, Y = !(A&B)
.subckt nand2_1 A B VGND VNB VPB VPWR Y
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ends
