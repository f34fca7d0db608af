* nand2_1 with B before A
.subckt nand2_1 B A VGND VNB VPB VPWR Y
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15
.ends
