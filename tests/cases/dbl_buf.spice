* dbl_buf: a double-height buffer, the stick step's smallest case of a net crossing the middle rail
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B X:O
*.UPPER Xmn1 Xmp1
.subckt dbl_buf A VGND VNB VPB VPWR X
Xmn0 m A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmp0 m A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xmn1 X m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmp1 X m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
