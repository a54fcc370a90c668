* at_mux2i_1: written by cells/netlists from its Hdl21 module, do not edit
*.PININFO A0:I A1:I S:I VGND:B VNB:B VPB:B VPWR:B Y:O
.subckt at_mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
Xmn0 s_b S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmn1 n0 s_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmn2 Y A0 n0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmn3 n1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmn4 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmp0 s_b S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xmp1 p0 S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xmp2 Y A0 p0 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xmp3 p1 s_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xmp4 Y A1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
