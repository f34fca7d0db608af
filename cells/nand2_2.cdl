* nand2_2: two-input NAND of double drive, Y = !(A&B)
.subckt nand2_2 A B VGND VNB VPB VPWR Y
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.8 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
.ends
