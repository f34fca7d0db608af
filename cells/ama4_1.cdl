* ama4_1: AMA4 approximate full adder, COUT = A, SUM = CIN&(!A|B)
* ab = !A drives the COUT inverter and the sum stage, sumb = !((CIN&ab)|(A&B&CIN)).
.subckt ama4_1 A B CIN VGND VNB VPB VPWR COUT SUM
XMN1 ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 sumb CIN n1 VNB sky130_fd_pr__nfet_01v8 w=0.44 l=0.15
XMN3 n1 ab VGND VNB sky130_fd_pr__nfet_01v8 w=0.44 l=0.15
XMN4 sumb A n2 VNB sky130_fd_pr__nfet_01v8 w=0.43 l=0.15
XMN5 n2 B n3 VNB sky130_fd_pr__nfet_01v8 w=0.43 l=0.15
XMN6 n3 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.43 l=0.15
XMN7 SUM sumb VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XMN8 COUT ab VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP1 ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMP2 p1 CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.66 l=0.15
XMP3 p1 ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP4 sumb CIN p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.61 l=0.15
XMP5 sumb B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
XMP6 SUM sumb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15
XMP7 COUT ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
