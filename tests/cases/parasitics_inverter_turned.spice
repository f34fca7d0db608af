* the inverter of parasitics_inverter.spice with its n device written source first
.subckt inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.0 as=0.1 ps=1.0 w=0.42 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.0 as=0.1 ps=1.0 w=0.5 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1.0 as=0.3 ps=2.0 w=0.5 l=0.15
Cw0 A Y 1.5e-16
Cw1 Y VGND 2e-16
.ends inv
