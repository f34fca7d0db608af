* oai21_1: OR-AND-invert, Y = !((A1|A2)&B1)
.subckt oai21_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMN1 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 Y B1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.8 l=0.15
XMP2 Y A2 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.6 l=0.15
XMP3 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.7 l=0.15
.ends
