* at_mux4_2: written by cells/netlists from its Hdl21 module, do not edit
*.PININFO A0:I A1:I A2:I A3:I S0:I S1:I VGND:B VNB:B VPB:B VPWR:B X:O
*.UPPER Xmn5 Xmn6 Xmn7 Xmn8 Xmn9 Xmp5 Xmp6 Xmp7 Xmp8 Xmp9
.subckt at_mux4_2 A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X
Xmn0 s0_b S0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmn1 lo s0_b a0_b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmn2 lo S0 a1_b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmn3 hi s0_b a2_b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmn4 hi S0 a3_b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmn5 s1_b S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmn6 xb s1_b lo VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmn7 xb S1 hi VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmn8 X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmn9 X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmp0 s0_b S0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xmp1 lo S0 a0_b VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xmp2 lo s0_b a1_b VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xmp3 hi S0 a2_b VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xmp4 hi s0_b a3_b VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xmp5 s1_b S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xmp6 xb S1 lo VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xmp7 xb s1_b hi VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xmp8 X xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xmp9 X xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xmni0 a0_b A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmni1 a1_b A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmni2 a2_b A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmni3 a3_b A3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xmpi0 a0_b A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xmpi1 a1_b A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xmpi2 a2_b A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Xmpi3 a3_b A3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
