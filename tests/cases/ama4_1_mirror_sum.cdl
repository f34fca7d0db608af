* deliberate test case: ama4_1 with a mirror pull-up in its sum stage, which repeats the
* pull-down's topology (CIN in series with ab, beside A, B and CIN in series) instead of its dual
.subckt ama4_1 A B CIN VGND VNB VPB VPWR COUT SUM
XMN1 ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN2 sumb CIN n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 n1 ab VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 sumb A n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 n2 B n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 n3 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 SUM sumb VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
XMN8 COUT ab VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMP1 ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.76 l=0.15
XMP2 sumb CIN p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.51 l=0.15
XMP3 p1 ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP4 sumb A p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
XMP5 p2 B p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.77 l=0.15
XMP6 SUM sumb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.15
XMP7 COUT ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP8 p3 CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.51 l=0.15
.ends
