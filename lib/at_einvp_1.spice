* at_einvp_1: written by cells/netlists from its Hdl21 module, do not edit
*.PININFO A:I TE:I VGND:B VNB:B VPB:B VPWR:B Z:O
.subckt at_einvp_1 A TE VGND VNB VPB VPWR Z
Xmn0 te_b TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmn1 pd TE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmn2 Z A pd VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmp0 te_b TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmp1 pu te_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xmp2 Z A pu VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
