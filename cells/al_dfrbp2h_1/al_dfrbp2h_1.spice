* al_dfrbp2h_1: positive-edge D flip-flop, asynchronous active-low RESET_B,
* outputs Q and Q_N.  Hand-written schematic (never extracted), 30 transistors.
*
*   clock:   CLK -inv-> ckb -inv-> ck          (the cell's own clock inverters)
*   master:  D -clocked inverter (open while CLK=0)-> m -inv-> mb
*            feedback: clocked NAND2(mb, RESET_B) -> m, driving while CLK=1,
*            so a reset in the CLK=1 phase also clears the master (Q stays 0
*            when RESET_B is released before the next rising edge)
*   transfer: transmission gate mb -> s, open while CLK=1
*   slave:   sn = NAND2(s, RESET_B) (static: RESET_B=0 forces sn=1, Q=0 in
*            either clock phase, no glitch while the clock runs)
*            feedback: clocked inverter sn -> s, driving while CLK=0
*   outputs: Q = inv(sn); Q_N = inv(Q)
*
* nFETs below W 0.42 are the kit's special_nfet_01v8 (standard-cell device);
* pull-ups pfet_01v8_hvt.  The combined model library sets scale=1u: w, l in um.
.subckt al_dfrbp2h_1 CLK D RESET_B VGND VNB VPB VPWR Q Q_N
* clock inverters
XN1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XN2 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* master input: clocked inverter, open while CLK=0 (ckb=1, ck=0)
XN3 n3 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 m ckb n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 p3 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP4 m ck p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master forward inverter
XN5 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XP5 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* master feedback: clocked NAND2(mb, RESET_B), driving while CLK=1
XN6 m ck n6 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XN7 n6 mb n7 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XN8 n7 RESET_B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP6 m ckb p6 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP7 p6 mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP8 p6 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master -> slave transmission gate, open while CLK=1
XN9 s ck mb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP9 s ckb mb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave forward: NAND2(s, RESET_B)
XN10 sn s n10 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XN11 n10 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XP10 sn s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP11 sn RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave feedback: clocked inverter, driving while CLK=0
XN12 s ckb n12 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XN13 n12 sn VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP12 s ck p12 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP13 p12 sn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* outputs
XN14 Q sn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP14 Q sn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XN15 Q_N Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP15 Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
