* at_dfxtp_ov_1: written by cells/netlists from its Hdl21 module, do not edit
*.PININFO CLK:I D:I VGND:B VNB:B VPB:B VPWR:B Q:O
.subckt at_dfxtp_ov_1 CLK D VGND VNB VPB VPWR Q
Xmn0 clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.7
Xmn6 qi CLK n67 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
Xmn7 n67 v1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.7
Xmn8 qb qi VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmn9 Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmp0 clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmp1 v1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmp5 qi v1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmp8 qb qi VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xmp9 Q qb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xmn2a v1 clkb n1a VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmn2b v1 clkb n1b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmn3a n2a CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmn3b n2b CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmn4a n1a D n2a VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmn4b n1b D n2b VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
