* al_maj3_1: Y = majority(A, B, C)  -- hand-written schematic (never extracted)
* Mirror majority stage, inverted output nY, then an output inverter.
*   pull-down: nY -A- n1 -B- VGND   and   nY -C- n2 -(A || B)- VGND
*   pull-up:   nY -A- p1 -B- VPWR   and   nY -C- p2 -(A || B)- VPWR
* nFETs below 0.42 um are the kit's special_nfet_01v8 (standard-cell device).
* The combined model library sets scale=1u: w and l are in um.
.subckt al_maj3_1 A B C VGND VNB VPB VPWR Y
XN1 nY A n1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XN2 n1 B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XN3 nY C n2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XN4 n2 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XN5 n2 B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP1 nY A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP3 nY C p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP4 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP5 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN6 Y nY VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP6 Y nY VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
