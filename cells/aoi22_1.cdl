* aoi22_1: AND-OR-invert of two pairs, Y = !((A1&A2)|(B1&B2))
.subckt aoi22_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XMN1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN3 Y B1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 n2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.6 l=0.15
XMP2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.6 l=0.15
XMP3 Y B1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
XMP4 Y B2 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15
.ends
