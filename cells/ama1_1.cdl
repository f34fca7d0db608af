* ama1_1: AMA1 approximate full adder, COUT = B|(A&CIN), SUM = CIN&!(A^B)
* Both stages are fully complementary: coutb = !(B|(A&CIN)), sumb = !((A&B&CIN)|(CIN&coutb)).
.subckt ama1_1 A B CIN VGND VNB VPB VPWR COUT SUM
XMN1 coutb B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 coutb A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 n1 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 sumb A n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 n2 B n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 n3 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 sumb CIN n4 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN8 n4 coutb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN9 COUT coutb VGND VNB sky130_fd_pr__nfet_01v8 w=0.51 l=0.15
XMN10 SUM sumb VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XMP1 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP2 coutb A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP3 coutb CIN p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP4 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.86 l=0.15
XMP5 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XMP6 p2 CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.58 l=0.15
XMP7 sumb CIN p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.45 l=0.15
XMP8 sumb coutb p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.43 l=0.15
XMP9 COUT coutb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.46 l=0.15
XMP10 SUM sumb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
.ends
