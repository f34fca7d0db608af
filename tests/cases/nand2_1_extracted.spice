* written by signoff extract signoff/wamul.toml nand2_1 (build/extracted/nand2_1.spice)
* nand2_1, extracted by Magic
.subckt nand2_1 A B VGND VNB VPB VPWR Y
X0 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.234 pd=2.32 as=0.1215 ps=1.17 w=0.9 l=0.15
X1 VGND B n1 VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X2 n1 A Y VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1215 pd=1.17 as=0.234 ps=2.32 w=0.9 l=0.15
Cw0 A B 7.052e-17
Cw1 A VGND 1.346e-17
Cw2 A VNB 1.344e-16
Cw3 A VPB 4.611e-17
Cw4 A VPWR 3.726e-17
Cw5 A Y 6.866e-17
Cw6 B VGND 3.441e-17
Cw7 B VNB 1.3256e-16
Cw8 B VPB 4.455e-17
Cw9 B VPWR 3.749e-17
Cw10 B Y 4.659e-17
Cw11 VGND VNB 2.2563e-16
Cw12 VGND VPB 6.05e-18
Cw13 VGND VPWR 3.054e-17
Cw14 VGND Y 9.27e-17
Cw15 VGND n1 2.41e-18
Cw16 VNB VPB 3.3898e-16
Cw17 VNB VPWR 2.2472e-16
Cw18 VNB Y 7.609e-17
Cw19 VPB VPWR 5.681e-17
Cw20 VPB Y 1.016e-17
Cw21 VPWR Y 1.5454e-16
Cw22 Y n1 5.68e-18
.ends nand2_1
