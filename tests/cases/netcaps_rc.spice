* hand-written R+C netlist of netcaps_plain.spice: each net's capacitance
* spread over its extresist sub-nodes (.tN, .nN); totals equal the plain ones
.subckt netcaps VGND VPWR A Y
X0 Y.t0 A.t1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y.t1 A.t2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 m.t0 Y.t0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 A A.n0 100
R1 A.n0 A.t1 50
R2 A.n0 A.t2 50
R3 Y Y.t0 20
R4 Y Y.t1 20
R5 m.t0 m.t1 20
C0 A.n0 Y 0.06f
C1 A.t1 Y.t0 0.04f
C2 A VGND 0.2f
C3 A.n0 VGND 0.3f
C4 Y VGND 0.1f
C5 Y.t1 VGND 0.2f
C6 m.t0 Y 0.05f
C7 m.t1 VGND 0.2f
.ends
