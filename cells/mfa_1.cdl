* mfa_1: 28-transistor mirror full adder, COUT = maj(A, B, CIN), SUM = A^B^CIN
.subckt mfa_1 A B CIN VGND VNB VPB VPWR COUT SUM
XMN1 coutb A nc1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 nc1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 coutb CIN nc2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 nc2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.43 l=0.15
XMN5 nc2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 sumb A ns1 VNB sky130_fd_pr__nfet_01v8 w=0.43 l=0.15
XMN7 ns1 B ns2 VNB sky130_fd_pr__nfet_01v8 w=0.43 l=0.15
XMN8 ns2 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.43 l=0.15
XMN9 ns3 coutb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN10 sumb A ns3 VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.15
XMN11 sumb B ns3 VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.15
XMN12 sumb CIN ns3 VNB sky130_fd_pr__nfet_01v8 w=0.43 l=0.15
XMN13 COUT coutb VGND VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XMN14 SUM sumb VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMP1 coutb A pc1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
XMP2 pc1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.8 l=0.15
XMP3 coutb CIN pc2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP4 pc2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
XMP5 pc2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XMP6 sumb A ps1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP7 ps1 B ps2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP8 ps2 CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP9 ps3 coutb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.74 l=0.15
XMP10 sumb A ps3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.45 l=0.15
XMP11 sumb B ps3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.62 l=0.15
XMP12 sumb CIN ps3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP13 COUT coutb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP14 SUM sumb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.45 l=0.15
.ends
