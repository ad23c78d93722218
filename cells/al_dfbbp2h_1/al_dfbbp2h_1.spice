* al_dfbbp2h_1: positive-edge D flip-flop, asynchronous active-low SET_B and
* RESET_B (set wins while both are low), outputs Q and Q_N.  Hand-written
* schematic (never extracted), 36 transistors.  Every control input acts
* through NAND gates (a low input pulls their output high), so no control
* needs an inverter of its own:
*
*   clock:   CLK -inv-> ckb -inv-> ck          (the cell's own clock inverters)
*   master:  D -clocked inverter (open while CLK=0)-> m
*            mb = NAND2(m, SET_B)                  set: mb = 1 in both phases
*            feedback: clocked NAND2(mb, RESET_B) -> m, driving while CLK=1
*                                                  reset (CLK=1): m = 1
*   transfer: transmission gate mb -> s, open while CLK=1
*   slave:   sn = NAND2(s, RESET_B)                reset: sn = 1
*            feedback: clocked NAND2(sn, SET_B) -> s, driving while CLK=0
*                                                  set (CLK=0): s = 1
*   outputs: Q = NAND2(sn, SET_B)                  set: Q = 1 even under reset
*            Q_N = inv(Q)
*
* Both low: master m = mb = 1, slave s = sn = 1, Q = 1 by the output gate.
* Releasing RESET_B first leaves the set (sn = NAND(1, 1) = 0); releasing
* SET_B first leaves the reset (Q = NAND(sn = 1, 1) = 0), as the model says.
*
* nFETs below W 0.42 are the kit's special_nfet_01v8 (standard-cell device);
* pull-ups pfet_01v8_hvt.  The combined model library sets scale=1u: w, l in um.
* Output NAND sized for the layout: an nFET is at most 0.655 um wide under the
* library's nsdm/psdm split (nsdm top 1.015 - 0.125 enclosure - diff bottom
* 0.235), so N14 and N18 are 0.65 (were 0.84, as the kit dfbbp_1's Q nFET);
* P14 0.94 (was 1.0) leaves the channel room for SET_B's and sn's poly
* bridges between its column and N18's (al_dfbbp2h_1.py).  P10 0.78 (was 0.42):
* sn's rise after a clock edge was the slowest stage of CLK->Q fall (extracted,
* tt, 0.12 ns slew, 9.2 fF: 0.557 ns with 0.42, 0.488 with 0.8; kit dfbbp_1's
* Liberty 0.485); 0.78 is the widest that fits above sn's li1 under the s pad.
.subckt al_dfbbp2h_1 CLK D SET_B RESET_B VGND VNB VPB VPWR Q Q_N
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
* master forward: NAND2(m, SET_B)
XN5 mb m n5 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XN16 n5 SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XP5 mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XP16 mb SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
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
XP10 sn s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.78 l=0.15
XP11 sn RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave feedback: clocked NAND2(sn, SET_B), driving while CLK=0
XN12 s ckb n12 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XN13 n12 sn n13 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XN17 n13 SET_B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XP12 s ck p12 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP13 p12 sn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP17 p12 SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* outputs: Q = NAND2(sn, SET_B), Q_N = inv(Q)
XN14 Q sn n14 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN18 n14 SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP14 Q sn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15
XP18 Q SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN15 Q_N Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP15 Q_N Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
